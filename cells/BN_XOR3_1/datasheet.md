# BN_XOR3_1

BNCRL 3-input XOR stage (adder sum): OUT = A^B^C, OUTB = ~(A^B^C), latched on the cell's phi0

![layout](layout.png)

Size 13.8 x 2.72 um (30 unithd sites), area 37.54 um2.

Upper (nwell) half: the U strip of the control tree (y/q/s-side selectors and M7, 0.52 wide in the notch, gates shared with the L strip below); the two pass pairs (M6A/B for OUTB, M1A/B for OUT: 1.36/1.0) in the notch on both sides of the isolation pair; the input pads (one per input) above the U strip and the met1 bar segments.

## Pins

| pin | direction | phase | use |
|---|---|---|---|
| A | input | phi3 | signal |
| AN | input | phi3 | signal |
| B | input | phi3 | signal |
| BN | input | phi3 | signal |
| C | input | phi3 | signal |
| CN | input | phi3 | signal |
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
| tt_025C_1v80 | pass | 35 MHz | 1.7765 V | -0.0003 V | 2.481-2.6 V | 14.217+-0.196+15.071 = 29.093 fJ | 2.5427 V (X4, gb off) |
| ss_100C_1v80 | pass | 25 MHz | 1.6395 V | 0.001 V | 2.3177-2.5322 V | 15.159+-0.193+14.872 = 29.838 fJ | 2.499 V (X0, gb off) |
| ss_100C_1v60 | FAIL | none | 0.3679 V | 0.5964 V | 0.7919-1.4769 V | 6.802+-0.105+8.01 = 14.706 fJ | 1.8184 V (X10, gs on) |

Swing: OUT/OUTB reach the levels above; the bench passes a '1' at >= 0.9 VDD and a '0' at
<= 0.1 VDD, sampled mid phi0-high, against the Verilog model run in Icarus, at every stage of the
chain around the cell (next section); the cell's own figures are in this table.

## In a chain of extracted stages

Every input reaches the cell through two extracted BN_BUF_1 stages and its outputs drive two more
(bench `function`); every stage carries its design load (here 3 fF of wire per rail, besides the next stage's inputs) and is judged alike, so a level that sinks from stage
to stage fails the cell.
The build runs 25 MHz, the committed fmax and the step above it; "(search)" is the verdict of
`make search` (`make search` on 4494018, 2026-12-17), where the build did not run that bench.

| corner | bench | 25 MHz | 35 MHz | 50 MHz | 70 MHz | 100 MHz |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | function | pass | pass | fails from u0 | not run (fails below) | not run (fails below) |
| ss_100C_1v80 | function | pass | fails from u0 | not run (fails below) | not run (fails below) | not run (fails below) |

Stages of the `function` bench at 25 MHz (OUT high min / low max mid phi0-plateau; bootstrap node of the side delivering '1': precharge when phi0 starts rising, peak on the plateau; energy per cycle phi0+phi2+phi3):

| stage | role | tt_025C_1v80: high / low, precharge / peak, energy | ss_100C_1v80: high / low, precharge / peak, energy |
|---|---|---|---|
| d0_0 | driver | 1.787 / -0.001 V, 1.007 / 2.535 V, 22.2-3.2-2.4 = 16.5 fJ | 1.768 / -0.001 V, 0.964 / 2.467 V, 22.9-3.2-2.5 = 17.2 fJ |
| d0_1 | driver | 1.796 / -0.157 V, 1.004 / 2.540 V, 5.7-3.4-2.1 = 0.2 fJ | 1.790 / -0.140 V, 0.961 / 2.477 V, 6.5-3.4-2.1 = 0.9 fJ |
| d1_0 | driver | 1.787 / -0.001 V, 1.007 / 2.535 V, 21.1-3.2-2.4 = 15.4 fJ | 1.768 / -0.001 V, 0.964 / 2.467 V, 21.9-3.2-2.5 = 16.2 fJ |
| d1_1 | driver | 1.797 / -0.168 V, 1.004 / 2.540 V, 5.6-3.4-2.1 = 0.1 fJ | 1.790 / -0.150 V, 0.961 / 2.477 V, 6.4-3.4-2.1 = 0.9 fJ |
| d2_0 | driver | 1.787 / -0.001 V, 1.007 / 2.535 V, 18.1-3.5-2.3 = 12.2 fJ | 1.768 / -0.001 V, 0.964 / 2.467 V, 18.8-3.5-2.4 = 13.0 fJ |
| d2_1 | driver | 1.797 / -0.168 V, 1.004 / 2.540 V, 5.5-3.7-2.0 = -0.2 fJ | 1.791 / -0.144 V, 0.961 / 2.477 V, 6.2-3.6-2.1 = 0.5 fJ |
| u0 | cell | 1.776 / -0.000 V, 0.843 / 2.481 V, 14.2-0.2+15.1 = 29.1 fJ | 1.639 / 0.001 V, 0.756 / 2.318 V, 15.2-0.2+14.9 = 29.8 fJ |
| l0 | load | 1.785 / -0.001 V, 1.002 / 2.530 V, 18.6-3.2-1.8 = 13.6 fJ | 1.764 / -0.001 V, 0.955 / 2.458 V, 19.4-3.1-1.9 = 14.4 fJ |
| l1 | load | 1.796 / -0.197 V, 1.004 / 2.540 V, 5.8-3.0-2.0 = 0.8 fJ | 1.790 / -0.165 V, 0.961 / 2.477 V, 6.4-2.9-2.0 = 1.5 fJ |

## Gate oxide and device voltages (25 MHz bench, extracted netlist)

Rating of the 1.8 V devices: google/skywater-pdk, docs/rules/device-details/nfet_01v8_lvt/index.rst: "V_DS = 0 to 1.95V, V_GS = 0 to 1.95V, V_BS = +0.3 to -1.95V".
Each device's oxide is judged as the rating means it: Vgs and Vgd while the device conducts
(channel formed: gate above the lower of source/drain by more than the instance's own threshold,
ngspice's BSIM4 vth at that corner and moment, with its body effect), Vgb while it does not.
Magnitudes |Vg - Vx|; devices are the extracted netlist's, with their gate, drain and source nets.

| corner | Vgs on max | Vgd on max | Vgb off max | V_DS max | V_BS min / max |
|---|---|---|---|---|---|
| tt_025C_1v80 | 2.0243 V X10 (g phi2, d BOOT, s a_933_74) | 2.0243 V X10 (g phi2, d BOOT, s a_933_74) | 2.5427 V X4 (g BOOTB, d phi0, s OUTB) | 1.8687 V X0 (g BOOT, d phi0, s OUT) | -1.8035 V / 0.3707 V |
| ss_100C_1v80 | 2.0403 V X10 (g phi2, d BOOT, s a_933_74) | 2.0403 V X10 (g phi2, d BOOT, s a_933_74) | 2.4990 V X0 (g BOOT, d phi0, s OUT) | 1.8727 V X0 (g BOOT, d phi0, s OUT) | -1.8037 V / 0.3451 V |
| ss_100C_1v60 (reported only) | 1.8184 V X10 (g phi2, d BOOT, s a_933_74) | 1.8184 V X10 (g phi2, d BOOT, s a_933_74) | 1.5911 V X5 (g AN, d phi3, s a_281_242) | 1.6715 V X0 (g BOOT, d phi0, s OUT) | -1.0358 V / 0.3026 V |

Every device (1.95 V rating; Vgs on / Vgd on / Vgb off / V_DS max, '-' where the device never conducts):

| device | tt_025C_1v80 | ss_100C_1v80 |
|---|---|---|
| X0 (g BOOT, d phi0, s OUT) | 0.95 / 0.95 / 2.53 / 1.87 | 0.89 / 0.89 / 2.50 / 1.87 |
| X1 (g A, d a_281_74, s phi3) | 0.07 / 0.77 / 1.80 / 1.85 | 0.11 / 0.80 / 1.80 / 1.85 |
| X2 (g phi2, d BOOTB, s a_933_242) | 1.99 / 1.99 / 1.74 / 1.33 | 2.01 / 2.01 / 1.70 / 1.30 |
| X3 (g B, d a_281_242, s a_607_74) | 1.80 / 1.80 / 1.79 / 1.26 | 1.80 / 1.80 / 1.79 / 1.25 |
| X4 (g BOOTB, d phi0, s OUTB) | 0.97 / 0.96 / 2.54 / 1.81 | 0.92 / 0.91 / 2.50 / 1.82 |
| X5 (g AN, d phi3, s a_281_242) | 0.77 / 0.07 / 1.80 / 1.80 | 0.81 / 0.10 / 1.80 / 1.80 |
| X6 (g AN, d VGND, s a_281_74) | 1.80 / 1.80 / 0.62 / 1.26 | 1.80 / 1.80 / 0.61 / 1.25 |
| X7 (g CN, d a_933_74, s a_607_74) | 1.80 / 1.80 / 1.79 / 1.38 | 1.80 / 1.80 / 1.79 / 1.33 |
| X8 (g BOOT, d OUT, s phi0) | 0.95 / 0.95 / 2.53 / 1.87 | 0.89 / 0.89 / 2.50 / 1.87 |
| X9 (g BN, d a_607_74, s a_281_74) | 1.80 / 1.80 / 1.79 / 1.26 | 1.80 / 1.80 / 1.79 / 1.25 |
| X10 (g phi2, d BOOT, s a_933_74) | 2.02 / 2.02 / 1.74 / 1.36 | 2.04 / 2.04 / 1.70 / 1.31 |
| X11 (g BOOTB, d OUTB, s phi0) | 0.96 / 0.97 / 2.54 / 1.81 | 0.91 / 0.92 / 2.50 / 1.82 |
| X12 (g CN, d a_933_242, s a_607_242) | 1.80 / 1.80 / 1.79 / 1.43 | 1.80 / 1.80 / 1.79 / 1.38 |
| X13 (g C, d a_607_74, s a_933_242) | 1.80 / 1.80 / 1.79 / 1.43 | 1.80 / 1.80 / 1.79 / 1.38 |
| X14 (g C, d a_607_242, s a_933_74) | 1.80 / 1.80 / 1.79 / 1.36 | 1.80 / 1.80 / 1.79 / 1.31 |
| X15 (g BN, d a_607_242, s a_281_242) | 1.80 / 1.80 / 1.79 / 1.26 | 1.80 / 1.80 / 1.79 / 1.25 |
| X16 (g B, d a_281_74, s a_607_242) | 1.80 / 1.80 / 1.79 / 1.26 | 1.80 / 1.80 / 1.79 / 1.24 |
| X17 (g A, d a_281_242, s VGND) | 1.80 / 1.80 / 0.62 / 1.26 | 1.80 / 1.80 / 0.61 / 1.25 |

Beyond the rating:

- tt_025C_1v80:
  - Vgs on 2.0243 V, 0.07 V over 1.95 V: X10 (g phi2, d BOOT, s a_933_74), pair gs, at 750 ns, gate +1.4384 V from its threshold (0.586 V)
  - Vgd on 2.0243 V, 0.07 V over 1.95 V: X10 (g phi2, d BOOT, s a_933_74), pair gd, at 750 ns, gate +1.4384 V from its threshold (0.586 V)
  - Vgb off 2.5427 V, 0.59 V over 1.95 V: X4 (g BOOTB, d phi0, s OUTB), pair gb, at 1097.9 ns, gate -0.0047 V from its threshold (0.744 V)
  - V_BS +0.3707 V, 0.07 V beyond +0.3 V: X8 (g BOOT, d OUT, s phi0), pair bd, at 750.5 ns
- ss_100C_1v80:
  - Vgs on 2.0403 V, 0.09 V over 1.95 V: X10 (g phi2, d BOOT, s a_933_74), pair gs, at 750 ns, gate +1.4620 V from its threshold (0.578 V)
  - Vgd on 2.0403 V, 0.09 V over 1.95 V: X10 (g phi2, d BOOT, s a_933_74), pair gd, at 750 ns, gate +1.4620 V from its threshold (0.578 V)
  - Vgb off 2.4990 V, 0.55 V over 1.95 V: X0 (g BOOT, d phi0, s OUT), pair gb, at 820.06 ns, gate -0.0024 V from its threshold (0.710 V)
  - V_BS +0.3451 V, 0.05 V beyond +0.3 V: X8 (g BOOT, d OUT, s phi0), pair bd, at 190.5 ns
- ss_100C_1v60:
  - V_BS +0.3026 V, 0.00 V beyond +0.3 V: X8 (g BOOT, d OUT, s phi0), pair bd, at 270.7 ns

Not rated as oxide figures, stated so that no stress is left out (sign-off corners):

- tt_025C_1v80: gate to source/drain of a device while off (its gate-overlap oxide) up to 2.6000 V, X2 (g phi2, d BOOTB, s a_933_242) pair gd; gate to bulk while conducting (the channel between them) up to 2.6026 V, X4 (g BOOTB, d phi0, s OUTB), its gate +0.0549 V from its threshold
- ss_100C_1v80: gate to source/drain of a device while off (its gate-overlap oxide) up to 2.5322 V, X2 (g phi2, d BOOTB, s a_933_242) pair gd; gate to bulk while conducting (the channel between them) up to 2.5352 V, X4 (g BOOTB, d phi0, s OUTB), its gate +0.0202 V from its threshold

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
| tt_025C_1v80 | 8, 12, 16 | 2, 5, 10 | 0.025-0.077 ns | 11.531 ns | 0.000 ns |
| ss_100C_1v80 | 10, 14, 20 | 2, 5, 10 | 0.037-0.118 ns | 13.453 ns | 0.000 ns |

ss_100C_1v60 has no Liberty: at 1.6 V the bootstrap node precharges to about 0.8 V
and would need ~98 % bootstrap gain to pass a full level; the cell does not operate there.
