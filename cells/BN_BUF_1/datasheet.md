# BN_BUF_1

BNCRL buffer/inverter stage: OUT = IN, OUTB = INB, latched on the cell's phi0

![layout](layout.png)

Size 11.96 x 2.72 um (26 unithd sites), area 32.53 um2.

Upper (nwell) half: the two pass devices (M1A/B, M6A/B: 1.36/1.0 fingers) in a p-substrate notch; the precharge devices M3/M8 (1.36/0.15, gate phi3, drain on IN/INB) stand in the notch too, at the inner ends of the control chains; the nwell stays as 0.84 um stubs at both cell edges (the sc_hd profile a neighbour sees) and a 0.84 um strip under VPWR (continuous along the row, tied to VPB by the row's taps); above the devices run the poly/li1 routing of phi3, BOOT, BOOTB, IN, INB and phi2, the met1 crossings of BOOT/BOOTB and the met1 power-clock bars (phi0 a segment over the pass strip).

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
| tt_025C_1v80 | pass | 50 MHz | 1.7856 V | -0.0005 V | 2.5326-2.6576 V | 22.799+-3.831+-2.096 = 16.872 fJ | 2.5374 V (X0, gb off) |
| ss_100C_1v80 | pass | 35 MHz | 1.7664 V | 0.0006 V | 2.4642-2.6284 V | 23.633+-3.775+-2.146 = 17.712 fJ | 2.5126 V (X0, gb off) |
| ss_100C_1v60 | FAIL | none | 1.2143 V | 0.002 V | 1.8262-2.2197 V | 20.178+-2.648+-1.628 = 15.901 fJ | 2.2216 V (X10, gb off) |

Swing: OUT/OUTB reach the levels above; the bench passes a '1' at >= 0.9 VDD and a '0' at
<= 0.1 VDD, sampled mid phi0-high, against the Verilog model run in Icarus, at every stage of the
chain around the cell (next section); the cell's own figures are in this table.

## In a chain of extracted stages

Every input reaches the cell through two extracted BN_BUF_1 stages and its outputs drive two more
(bench `function`); every stage carries its design load (here 10 fF of wire per rail, besides the next stage's inputs) and is judged alike, so a level that sinks from stage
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
| d0_1 | driver | 1.786 / -0.000 V, 1.004 / 2.533 V, 22.7-3.7-2.1 = 16.9 fJ | 1.766 / 0.001 V, 0.961 / 2.464 V, 23.5-3.7-2.2 = 17.7 fJ |
| u0 | cell | 1.786 / -0.001 V, 1.004 / 2.533 V, 22.8-3.8-2.1 = 16.9 fJ | 1.766 / 0.001 V, 0.961 / 2.464 V, 23.6-3.8-2.1 = 17.7 fJ |
| l0 | load | 1.786 / -0.001 V, 1.004 / 2.533 V, 22.6-3.7-2.1 = 16.8 fJ | 1.766 / -0.001 V, 0.961 / 2.464 V, 23.4-3.7-2.1 = 17.6 fJ |
| l1 | load | 1.796 / -0.193 V, 1.004 / 2.540 V, 5.7-3.7-2.1 = -0.1 fJ | 1.790 / -0.164 V, 0.961 / 2.477 V, 6.4-3.6-2.1 = 0.7 fJ |

Stages of the `chain` bench at 25 MHz (OUT high min / low max mid phi0-plateau; bootstrap node of the side delivering '1': precharge when phi0 starts rising, peak on the plateau; energy per cycle phi0+phi2+phi3):

| stage | role | tt_025C_1v80: high / low, precharge / peak, energy | ss_100C_1v80: high / low, precharge / peak, energy |
|---|---|---|---|
| d0_0 | driver | 1.787 / -0.000 V, 1.007 / 2.535 V, 22.7-3.5-2.4 = 16.7 fJ | 1.768 / 0.001 V, 0.964 / 2.467 V, 23.5-3.5-2.5 = 17.5 fJ |
| d0_1 | driver | 1.786 / -0.000 V, 1.004 / 2.533 V, 22.7-3.7-2.1 = 16.9 fJ | 1.766 / 0.001 V, 0.961 / 2.464 V, 23.5-3.7-2.2 = 17.7 fJ |
| u0 | cell | 1.786 / -0.000 V, 1.004 / 2.533 V, 22.8-3.8-2.1 = 16.9 fJ | 1.766 / 0.001 V, 0.961 / 2.464 V, 23.6-3.8-2.1 = 17.7 fJ |
| u1 | cell | 1.786 / -0.000 V, 1.004 / 2.533 V, 22.8-3.7-2.1 = 17.0 fJ | 1.766 / 0.001 V, 0.961 / 2.464 V, 23.6-3.7-2.1 = 17.8 fJ |
| u2 | cell | 1.786 / -0.000 V, 1.004 / 2.533 V, 22.8-3.7-2.1 = 17.0 fJ | 1.766 / 0.001 V, 0.961 / 2.464 V, 23.6-3.7-2.1 = 17.8 fJ |
| u3 | cell | 1.786 / -0.000 V, 1.004 / 2.533 V, 22.7-3.7-2.1 = 16.9 fJ | 1.766 / 0.001 V, 0.961 / 2.464 V, 23.5-3.7-2.1 = 17.7 fJ |
| u4 | cell | 1.786 / -0.000 V, 1.004 / 2.533 V, 22.8-3.8-2.1 = 16.9 fJ | 1.766 / 0.001 V, 0.961 / 2.464 V, 23.6-3.8-2.1 = 17.7 fJ |
| u5 | cell | 1.786 / -0.000 V, 1.004 / 2.533 V, 22.8-3.7-2.1 = 17.0 fJ | 1.766 / 0.001 V, 0.961 / 2.464 V, 23.6-3.7-2.1 = 17.8 fJ |
| u6 | cell | 1.786 / -0.000 V, 1.004 / 2.533 V, 22.8-3.7-2.1 = 17.0 fJ | 1.766 / 0.001 V, 0.961 / 2.464 V, 23.6-3.7-2.1 = 17.8 fJ |
| u7 | cell | 1.786 / -0.000 V, 1.004 / 2.533 V, 22.7-3.7-2.1 = 16.9 fJ | 1.766 / 0.001 V, 0.961 / 2.464 V, 23.5-3.7-2.1 = 17.7 fJ |
| u8 | cell | 1.786 / -0.000 V, 1.004 / 2.533 V, 22.8-3.8-2.1 = 16.9 fJ | 1.766 / 0.001 V, 0.961 / 2.464 V, 23.6-3.8-2.1 = 17.7 fJ |
| u9 | cell | 1.786 / -0.000 V, 1.004 / 2.533 V, 22.8-3.7-2.1 = 17.0 fJ | 1.766 / 0.001 V, 0.961 / 2.464 V, 23.6-3.7-2.1 = 17.8 fJ |
| u10 | cell | 1.786 / -0.000 V, 1.004 / 2.533 V, 22.8-3.7-2.1 = 17.0 fJ | 1.766 / 0.001 V, 0.961 / 2.464 V, 23.6-3.7-2.1 = 17.8 fJ |
| u11 | cell | 1.786 / -0.000 V, 1.004 / 2.533 V, 22.7-3.7-2.1 = 16.9 fJ | 1.766 / 0.001 V, 0.961 / 2.464 V, 23.5-3.7-2.1 = 17.7 fJ |
| u12 | cell | 1.786 / -0.000 V, 1.004 / 2.533 V, 22.8-3.8-2.1 = 16.9 fJ | 1.766 / 0.001 V, 0.961 / 2.464 V, 23.6-3.8-2.1 = 17.7 fJ |
| u13 | cell | 1.786 / -0.000 V, 1.004 / 2.533 V, 22.8-3.7-2.1 = 17.0 fJ | 1.766 / 0.001 V, 0.961 / 2.464 V, 23.6-3.7-2.1 = 17.8 fJ |
| u14 | cell | 1.786 / -0.000 V, 1.004 / 2.533 V, 22.8-3.7-2.1 = 17.0 fJ | 1.766 / 0.001 V, 0.961 / 2.464 V, 23.6-3.7-2.1 = 17.8 fJ |
| u15 | cell | 1.786 / -0.001 V, 1.004 / 2.533 V, 22.7-3.7-2.1 = 16.9 fJ | 1.766 / 0.001 V, 0.961 / 2.464 V, 23.5-3.7-2.1 = 17.7 fJ |
| l0 | load | 1.786 / -0.001 V, 1.004 / 2.533 V, 22.6-3.8-2.1 = 16.7 fJ | 1.766 / -0.001 V, 0.961 / 2.464 V, 23.4-3.8-2.1 = 17.5 fJ |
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
| tt_025C_1v80 | 1.9273 V X2 (g phi2, d a_352_74, s BOOT) | 1.9273 V X6 (g phi2, d BOOT, s a_194_74) | 2.5374 V X0 (g BOOTB, d phi0, s OUTB) | 2.0356 V X6 (g phi2, d BOOT, s a_194_74) | -1.8043 V / 0.2964 V |
| ss_100C_1v80 | 1.9452 V X2 (g phi2, d a_352_74, s BOOT) | 1.9452 V X6 (g phi2, d BOOT, s a_194_74) | 2.5126 V X0 (g BOOTB, d phi0, s OUTB) | 1.9804 V X6 (g phi2, d BOOT, s a_194_74) | -1.8037 V / 0.2788 V |
| ss_100C_1v60 (reported only) | 1.7415 V X2 (g phi2, d a_352_74, s BOOT) | 1.7415 V X6 (g phi2, d BOOT, s a_194_74) | 2.2216 V X10 (g BOOT, d phi0, s OUT) | 1.7008 V X6 (g phi2, d BOOT, s a_194_74) | -1.5633 V / 0.2554 V |

Every device (1.95 V rating; Vgs on / Vgd on / Vgb off / V_DS max, '-' where the device never conducts):

| device | tt_025C_1v80 | ss_100C_1v80 |
|---|---|---|
| X0 (g BOOTB, d phi0, s OUTB) | 1.09 / 1.09 / 2.54 / 1.81 | 1.06 / 1.06 / 2.51 / 1.82 |
| X1 (g phi3, d a_1901_74, s INB) | 1.81 / 1.81 / 1.80 / 1.24 | 1.82 / 1.82 / 1.79 / 1.21 |
| X2 (g phi2, d a_352_74, s BOOT) | 1.93 / 1.93 / 1.80 / 1.88 | 1.95 / 1.95 / 1.80 / 1.77 |
| X3 (g BOOTB, d OUTB, s phi0) | 1.09 / 1.09 / 2.54 / 1.81 | 1.06 / 1.06 / 2.51 / 1.82 |
| X4 (g INB, d a_194_74, s VGND) | 1.80 / 1.80 / 0.57 / 1.14 | 1.80 / 1.80 / 0.62 / 1.12 |
| X5 (g phi3, d IN, s a_352_74) | 1.85 / 1.85 / 1.80 / 1.21 | 1.86 / 1.86 / 1.80 / 1.18 |
| X6 (g phi2, d BOOT, s a_194_74) | 1.93 / 1.93 / 1.80 / 2.04 | 1.95 / 1.95 / 1.80 / 1.98 |
| X7 (g IN, d VGND, s a_2118_74) | 1.80 / 1.80 / 0.58 / 1.12 | 1.79 / 1.79 / 0.62 / 1.10 |
| X8 (g BOOT, d OUT, s phi0) | 1.11 / 1.11 / 2.53 / 1.85 | 1.09 / 1.09 / 2.47 / 1.86 |
| X9 (g phi2, d BOOTB, s a_1901_74) | 1.91 / 1.91 / 1.80 / 1.86 | 1.91 / 1.92 / 1.80 / 1.74 |
| X10 (g BOOT, d phi0, s OUT) | 1.11 / 1.11 / 2.53 / 1.85 | 1.09 / 1.09 / 2.47 / 1.86 |
| X11 (g phi2, d a_2118_74, s BOOTB) | 1.91 / 1.91 / 1.80 / 2.03 | 1.92 / 1.91 / 1.80 / 1.98 |

Beyond the rating:

- tt_025C_1v80:
  - Vgb off 2.5374 V, 0.59 V over 1.95 V: X0 (g BOOTB, d phi0, s OUTB), pair gb, at 92.3 ns, gate -0.0005 V from its threshold (0.744 V)
  - V_DS +2.0356 V, 0.09 V beyond 1.95 V: X6 (g phi2, d BOOT, s a_194_74), at 498.1 ns
- ss_100C_1v80:
  - Vgb off 2.5126 V, 0.56 V over 1.95 V: X0 (g BOOTB, d phi0, s OUTB), pair gb, at 219.3 ns, gate -0.0006 V from its threshold (0.712 V)
  - V_DS +1.9804 V, 0.03 V beyond 1.95 V: X6 (g phi2, d BOOT, s a_194_74), at 496.3 ns
- ss_100C_1v60:
  - Vgb off 2.2216 V, 0.27 V over 1.95 V: X10 (g BOOT, d phi0, s OUT), pair gb, at 492.3 ns, gate -0.0077 V from its threshold (0.683 V)

Not rated as oxide figures, stated so that no stress is left out (sign-off corners):

- tt_025C_1v80: gate to source/drain of a device while off (its gate-overlap oxide) up to 2.6577 V, X2 (g phi2, d a_352_74, s BOOT) pair gs; gate to bulk while conducting (the channel between them) up to 2.6595 V, X10 (g BOOT, d phi0, s OUT), its gate +0.1187 V from its threshold
- ss_100C_1v80: gate to source/drain of a device while off (its gate-overlap oxide) up to 2.6284 V, X2 (g phi2, d a_352_74, s BOOT) pair gs; gate to bulk while conducting (the channel between them) up to 2.6304 V, X10 (g BOOT, d phi0, s OUT), its gate +0.1265 V from its threshold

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
| tt_025C_1v80 | 8, 12, 16 | 2, 5, 10 | 0.024-0.068 ns | 8.719 ns | 0.000 ns |
| ss_100C_1v80 | 10, 14, 20 | 2, 5, 10 | 0.036-0.100 ns | 10.281 ns | 0.000 ns |

ss_100C_1v60 has no Liberty: at 1.6 V the bootstrap node precharges to about 0.8 V
and would need ~98 % bootstrap gain to pass a full level; the cell does not operate there.
