# BN_BUF_4

BNCRL buffer/inverter stage with 4x drive: OUT = IN, OUTB = INB, latched on the cell's phi0; sized for 40 fF of wire plus one BN_BUF_1 input on each output (BN_BUF_1: 3 fF)

![layout](layout.png)

Size 14.72 x 2.72 um (32 unithd sites), area 40.04 um2.

Upper (nwell) half: the three-finger pass devices (M1A-C, M6A-C: 1.36/1.0 fingers) in one strip in a p-substrate notch, phi0 contacts shared between neighbouring fingers and between OUT and OUTB; the precharge devices M3/M8 (1.36/0.15, gate phi3, drain on IN/INB) stand in the notch too, at the inner ends of the control chains; the nwell stays as 0.84 um stubs at both cell edges (the sc_hd profile a neighbour sees) and a 0.84 um strip under VPWR (continuous along the row, tied to VPB by the row's taps); above the devices run the poly/li1 routing of phi3, BOOT, BOOTB, IN, INB and phi2, the met1 crossings of BOOT/BOOTB and the met1 power-clock bars (phi0 a segment over the pass strip).

## Pins

| pin | direction | phase | use |
|---|---|---|---|
| IN | input | phi3 | signal |
| INB | input | phi3 | signal |
| OUT | output | phi0 | signal |
| OUTB | output | phi0 | signal |
| phi0 | input | phi0 | clock |
| phi2 | input | phi2 | clock |
| phi3 | input | phi3 | clock |
| VPWR | inout | - | power |
| VGND | inout | - | ground |
| VPB | inout | - | power |
| VNB | inout | - | ground |

The phases are the cell's own: an instance in pipeline stage k connects phi0, phi2 and
phi3 to the global power clocks phi(k), phi(k+2) and phi(k+3) (mod 4).

## Measured on the Magic-extracted netlist (R and C) between extracted stages, 24 pseudo-random cycles

| corner | 25 MHz | max frequency | OUT high (min) | OUT low (max) | bootstrap peak | energy/cycle phi0+phi2+phi3 | gate-oxide max (Vgs on, Vgd on, Vgb off) |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | pass | 50 MHz | 1.7924 V | -0.0009 V | 2.5657-2.6828 V | 30.946+-4.41+-4.027 = 22.509 fJ | 2.5465 V (X0, gb off) |
| ss_100C_1v80 | pass | 35 MHz | 1.7779 V | -0.0002 V | 2.5042-2.6555 V | 34.768+-4.33+-4.069 = 26.369 fJ | 2.503 V (X0, gb off) |
| ss_100C_1v60 | FAIL | none | 1.2302 V | 0.0006 V | 1.8745-2.2462 V | 36.346+-2.978+-3.004 = 30.364 fJ | 2.2478 V (X9, gb off) |

Swing: OUT/OUTB reach the levels above; the bench passes a '1' at >= 0.9 VDD and a '0' at
<= 0.1 VDD, sampled mid phi0-high, against the Verilog model run in Icarus, at every stage of the
chain around the cell (next section); the cell's own figures are in this table.

## In a chain of extracted stages

Every input reaches the cell through two extracted BN_BUF_1 stages and its outputs drive two more
(bench `function`); every stage carries its design load (here 40 fF of wire per rail, besides the next stage's inputs) and is judged alike, so a level that sinks from stage
to stage fails the cell. The buffer also runs as a chain of 16 stages of itself (bench `chain`).
The build runs 25 MHz, the committed fmax and the step above it; "(search)" is the verdict of
`make search` (`make search` on 4494018, 2026-12-17), where the build did not run that bench.

| corner | bench | 25 MHz | 35 MHz | 50 MHz | 70 MHz | 100 MHz |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | function | pass | pass (search) | pass | fails from d0_0 | not run (fails below) |
| tt_025C_1v80 | chain | pass | pass (search) | pass | not run (function bench fails) | not run (fails below) |
| ss_100C_1v80 | function | pass | pass | fails from d0_0 | not run (fails below) | not run (fails below) |
| ss_100C_1v80 | chain | pass | pass | not run (function bench fails) | not run (fails below) | not run (fails below) |

Stages of the `function` bench at 25 MHz (OUT high min / low max mid phi0-plateau; bootstrap node of the side delivering '1': precharge when phi0 starts rising, peak on the plateau; energy per cycle phi0+phi2+phi3):

| stage | role | tt_025C_1v80: high / low, precharge / peak, energy | ss_100C_1v80: high / low, precharge / peak, energy |
|---|---|---|---|
| d0_0 | driver | 1.787 / -0.000 V, 1.007 / 2.535 V, 22.7-3.5-2.4 = 16.7 fJ | 1.768 / 0.001 V, 0.964 / 2.467 V, 23.5-3.5-2.5 = 17.5 fJ |
| d0_1 | driver | 1.783 / -0.000 V, 1.004 / 2.531 V, 29.9-3.7-2.1 = 24.0 fJ | 1.761 / 0.002 V, 0.961 / 2.461 V, 30.7-3.7-2.2 = 24.9 fJ |
| u0 | cell | 1.792 / -0.001 V, 0.989 / 2.566 V, 30.9-4.4-4.0 = 22.5 fJ | 1.778 / -0.000 V, 0.947 / 2.504 V, 34.8-4.3-4.1 = 26.4 fJ |
| l0 | load | 1.786 / -0.001 V, 1.004 / 2.533 V, 22.5-3.6-2.3 = 16.6 fJ | 1.767 / -0.001 V, 0.961 / 2.465 V, 23.3-3.5-2.4 = 17.4 fJ |
| l1 | load | 1.796 / -0.193 V, 1.004 / 2.540 V, 5.7-3.7-2.1 = -0.1 fJ | 1.790 / -0.164 V, 0.961 / 2.477 V, 6.4-3.6-2.1 = 0.7 fJ |

Stages of the `chain` bench at 25 MHz (OUT high min / low max mid phi0-plateau; bootstrap node of the side delivering '1': precharge when phi0 starts rising, peak on the plateau; energy per cycle phi0+phi2+phi3):

| stage | role | tt_025C_1v80: high / low, precharge / peak, energy | ss_100C_1v80: high / low, precharge / peak, energy |
|---|---|---|---|
| d0_0 | driver | 1.787 / -0.000 V, 1.007 / 2.535 V, 22.7-3.5-2.4 = 16.7 fJ | 1.768 / 0.001 V, 0.964 / 2.467 V, 23.5-3.5-2.5 = 17.5 fJ |
| d0_1 | driver | 1.783 / 0.000 V, 1.004 / 2.531 V, 29.9-3.7-2.1 = 24.0 fJ | 1.761 / 0.002 V, 0.961 / 2.461 V, 30.7-3.7-2.2 = 24.9 fJ |
| u0 | cell | 1.791 / -0.000 V, 0.989 / 2.565 V, 38.3-4.4-4.0 = 29.9 fJ | 1.775 / 0.001 V, 0.947 / 2.503 V, 42.2-4.3-4.1 = 33.8 fJ |
| u1 | cell | 1.792 / -0.000 V, 0.990 / 2.566 V, 38.2-4.1-4.3 = 29.8 fJ | 1.776 / 0.001 V, 0.948 / 2.504 V, 42.1-4.1-4.3 = 33.7 fJ |
| u2 | cell | 1.792 / -0.000 V, 0.990 / 2.566 V, 38.2-4.1-4.3 = 29.8 fJ | 1.776 / 0.001 V, 0.948 / 2.504 V, 42.1-4.1-4.3 = 33.7 fJ |
| u3 | cell | 1.792 / -0.000 V, 0.990 / 2.566 V, 38.1-4.1-4.3 = 29.7 fJ | 1.776 / 0.001 V, 0.948 / 2.504 V, 41.9-4.1-4.3 = 33.6 fJ |
| u4 | cell | 1.792 / -0.000 V, 0.990 / 2.566 V, 38.2-4.3-4.3 = 29.7 fJ | 1.776 / 0.001 V, 0.948 / 2.504 V, 42.1-4.2-4.3 = 33.5 fJ |
| u5 | cell | 1.792 / -0.000 V, 0.990 / 2.566 V, 38.2-4.1-4.3 = 29.8 fJ | 1.776 / 0.001 V, 0.948 / 2.504 V, 42.1-4.1-4.3 = 33.7 fJ |
| u6 | cell | 1.792 / -0.000 V, 0.990 / 2.566 V, 38.2-4.1-4.3 = 29.8 fJ | 1.776 / 0.001 V, 0.948 / 2.504 V, 42.1-4.1-4.3 = 33.7 fJ |
| u7 | cell | 1.792 / -0.000 V, 0.990 / 2.566 V, 38.1-4.1-4.3 = 29.7 fJ | 1.776 / 0.001 V, 0.948 / 2.504 V, 41.9-4.1-4.3 = 33.6 fJ |
| u8 | cell | 1.792 / -0.000 V, 0.990 / 2.566 V, 38.2-4.3-4.3 = 29.7 fJ | 1.776 / 0.001 V, 0.948 / 2.504 V, 42.1-4.2-4.3 = 33.5 fJ |
| u9 | cell | 1.792 / -0.000 V, 0.990 / 2.566 V, 38.2-4.1-4.3 = 29.8 fJ | 1.776 / 0.001 V, 0.948 / 2.504 V, 42.1-4.1-4.3 = 33.7 fJ |
| u10 | cell | 1.792 / -0.000 V, 0.990 / 2.566 V, 38.2-4.1-4.3 = 29.8 fJ | 1.776 / 0.001 V, 0.948 / 2.504 V, 42.1-4.1-4.3 = 33.7 fJ |
| u11 | cell | 1.792 / -0.000 V, 0.990 / 2.566 V, 38.1-4.1-4.3 = 29.7 fJ | 1.776 / 0.001 V, 0.948 / 2.504 V, 41.9-4.1-4.3 = 33.6 fJ |
| u12 | cell | 1.792 / -0.000 V, 0.990 / 2.566 V, 38.2-4.3-4.3 = 29.7 fJ | 1.776 / 0.001 V, 0.948 / 2.504 V, 42.1-4.2-4.3 = 33.5 fJ |
| u13 | cell | 1.792 / -0.000 V, 0.990 / 2.566 V, 38.2-4.1-4.3 = 29.8 fJ | 1.776 / 0.001 V, 0.948 / 2.504 V, 42.1-4.1-4.3 = 33.7 fJ |
| u14 | cell | 1.792 / -0.001 V, 0.990 / 2.566 V, 38.2-4.1-4.3 = 29.8 fJ | 1.776 / 0.001 V, 0.948 / 2.504 V, 42.1-4.1-4.3 = 33.7 fJ |
| u15 | cell | 1.793 / -0.001 V, 0.990 / 2.567 V, 30.8-4.1-4.3 = 22.4 fJ | 1.778 / -0.000 V, 0.948 / 2.506 V, 34.6-4.1-4.3 = 26.2 fJ |
| l0 | load | 1.786 / -0.001 V, 1.004 / 2.533 V, 22.5-3.7-2.3 = 16.5 fJ | 1.767 / -0.001 V, 0.961 / 2.465 V, 23.3-3.7-2.4 = 17.3 fJ |
| l1 | load | 1.796 / -0.193 V, 1.004 / 2.540 V, 5.7-3.7-2.1 = -0.1 fJ | 1.790 / -0.164 V, 0.961 / 2.477 V, 6.4-3.6-2.1 = 0.7 fJ |

![chain](chain.png)


## Gate oxide and device voltages (25 MHz bench, extracted netlist)

Rating of the 1.8 V devices: google/skywater-pdk, docs/rules/device-details/nfet_01v8_lvt/index.rst: "V_DS = 0 to 1.95V, V_GS = 0 to 1.95V, V_BS = +0.3 to -1.95V".
Each device's oxide is judged as the rating means it: Vgs and Vgd while the device conducts
(channel formed: gate above the lower of source/drain by more than the instance's own threshold,
ngspice's BSIM4 vth at that corner and moment, with its body effect), Vgb while it does not.
Magnitudes |Vg - Vx|; devices are the extracted netlist's, with their gate, drain and source nets.

| corner | Vgs on max | Vgd on max | Vgb off max | V_DS max | V_BS min / max |
|---|---|---|---|---|---|
| tt_025C_1v80 | 1.9015 V X4 (g phi2, d a_367_74, s BOOT) | 1.9015 V X2 (g phi2, d BOOT, s a_209_74) | 2.5465 V X0 (g BOOTB, d OUTB, s phi0) | 2.0860 V X8 (g phi2, d a_2609_74, s BOOTB) | -1.8056 V / 0.2989 V |
| ss_100C_1v80 | 1.9158 V X4 (g phi2, d a_367_74, s BOOT) | 1.9158 V X2 (g phi2, d BOOT, s a_209_74) | 2.5030 V X0 (g BOOTB, d OUTB, s phi0) | 2.0309 V X2 (g phi2, d BOOT, s a_209_74) | -1.8053 V / 0.2807 V |
| ss_100C_1v60 (reported only) | 1.7108 V X4 (g phi2, d a_367_74, s BOOT) | 1.7108 V X2 (g phi2, d BOOT, s a_209_74) | 2.2478 V X9 (g BOOT, d phi0, s OUT) | 1.7494 V X2 (g phi2, d BOOT, s a_209_74) | -1.5790 V / 0.2584 V |

Every device (1.95 V rating; Vgs on / Vgd on / Vgb off / V_DS max, '-' where the device never conducts):

| device | tt_025C_1v80 | ss_100C_1v80 |
|---|---|---|
| X0 (g BOOTB, d OUTB, s phi0) | 1.07 / 1.08 / 2.55 / 1.81 | 1.05 / 1.05 / 2.50 / 1.81 |
| X1 (g phi3, d a_2392_74, s INB) | 1.81 / 1.81 / 1.79 / 1.25 | 1.81 / 1.81 / 1.79 / 1.22 |
| X2 (g phi2, d BOOT, s a_209_74) | 1.90 / 1.90 / 1.80 / 2.09 | 1.92 / 1.92 / 1.80 / 2.03 |
| X3 (g IN, d VGND, s a_2609_74) | 1.80 / 1.80 / 0.61 / 1.12 | 1.79 / 1.79 / 0.62 / 1.10 |
| X4 (g phi2, d a_367_74, s BOOT) | 1.90 / 1.90 / 1.80 / 1.91 | 1.92 / 1.92 / 1.80 / 1.81 |
| X5 (g phi2, d BOOTB, s a_2392_74) | 1.90 / 1.89 / 1.82 / 1.89 | 1.89 / 1.89 / 1.78 / 1.79 |
| X6 (g BOOTB, d phi0, s OUTB) | 1.08 / 1.07 / 2.55 / 1.81 | 1.05 / 1.05 / 2.50 / 1.81 |
| X7 (g INB, d a_209_74, s VGND) | 1.80 / 1.80 / 0.61 / 1.14 | 1.80 / 1.80 / 0.59 / 1.13 |
| X8 (g phi2, d a_2609_74, s BOOTB) | 1.89 / 1.89 / 1.82 / 2.09 | 1.89 / 1.89 / 1.78 / 2.03 |
| X9 (g BOOT, d phi0, s OUT) | 1.10 / 1.09 / 0.48 / 1.83 | 1.08 / 1.07 / 2.50 / 1.83 |
| X10 (g phi3, d IN, s a_367_74) | 1.86 / 1.86 / 1.80 / 1.20 | 1.86 / 1.86 / 1.80 / 1.19 |
| X11 (g BOOTB, d OUTB, s phi0) | 1.07 / 1.08 / 2.55 / 1.81 | 1.05 / 1.05 / 2.50 / 1.81 |
| X12 (g BOOT, d phi0, s OUT) | 1.10 / 1.09 / 0.48 / 1.83 | 1.08 / 1.07 / 2.49 / 1.83 |
| X13 (g BOOT, d OUT, s phi0) | 1.09 / 1.10 / 0.48 / 1.83 | 1.07 / 1.08 / 2.49 / 1.83 |

Beyond the rating:

- tt_025C_1v80:
  - Vgb off 2.5465 V, 0.60 V over 1.95 V: X0 (g BOOTB, d OUTB, s phi0), pair gb, at 1058.9 ns, gate -0.0004 V from its threshold (0.744 V)
  - V_DS -2.0860 V, 0.14 V beyond 1.95 V: X8 (g phi2, d a_2609_74, s BOOTB), at 738.9 ns
- ss_100C_1v80:
  - Vgb off 2.5030 V, 0.55 V over 1.95 V: X0 (g BOOTB, d OUTB, s phi0), pair gb, at 96.1 ns, gate -0.0004 V from its threshold (0.711 V)
  - V_DS +2.0309 V, 0.08 V beyond 1.95 V: X2 (g phi2, d BOOT, s a_209_74), at 499.1 ns
- ss_100C_1v60:
  - Vgb off 2.2478 V, 0.30 V over 1.95 V: X9 (g BOOT, d phi0, s OUT), pair gb, at 494.5 ns, gate -0.0010 V from its threshold (0.685 V)

Not rated as oxide figures, stated so that no stress is left out (sign-off corners):

- tt_025C_1v80: gate to source/drain of a device while off (its gate-overlap oxide) up to 2.6828 V, X4 (g phi2, d a_367_74, s BOOT) pair gs; gate to bulk while conducting (the channel between them) up to 2.6849 V, X9 (g BOOT, d phi0, s OUT), its gate +0.1430 V from its threshold
- ss_100C_1v80: gate to source/drain of a device while off (its gate-overlap oxide) up to 2.6555 V, X4 (g phi2, d a_367_74, s BOOT) pair gs; gate to bulk while conducting (the channel between them) up to 2.6579 V, X9 (g BOOT, d phi0, s OUT), its gate +0.1519 V from its threshold

A bootstrapped pass device ends phi0's rise with its gate about one threshold above both
channel terminals: when the bootstrap stops a millivolt short of that the device counts as off
and its gate-to-bulk voltage (about 2.5 V) is Vgb off; when it reaches it the same voltage is
Vgb on, which the rating does not cover (the channel stands between gate and bulk). The Vgb off
figure of the pass devices therefore sits on that edge: see the gate's distance from its
threshold in the list above.
These are the documented operating limits (SkyWater's page gives them as the range where the
SPICE models are valid): exceeding them is a reliability risk to be qualified, not hidden.

## Timing (Liberty, latch enabled by phi0)

| corner | phi0 ramps (ns) | loads (fF) | phi0->OUT rise delay | setup (worst input) | hold (worst input) |
|---|---|---|---|---|---|
| tt_025C_1v80 | 8, 12, 16 | 2, 5, 10 | 0.023-0.052 ns | 8.625 ns | 0.000 ns |
| ss_100C_1v80 | 10, 14, 20 | 2, 5, 10 | 0.033-0.076 ns | 10.062 ns | 0.000 ns |

ss_100C_1v60 has no Liberty: at 1.6 V the bootstrap node precharges to about 0.8 V
and would need ~98 % bootstrap gain to pass a full level; the cell does not operate there.
