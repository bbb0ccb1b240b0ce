# BN_XOR2_1

BNCRL 2-input XOR stage: OUT = A^B, OUTB = ~(A^B), latched on the cell's phi0

![layout](layout.png)

Size 14.72 x 2.72 um (32 unithd sites), area 40.04 um2.

Upper (nwell) half: the four pass fingers (M1A/B, M6A/B: 1.36/1.0) in the p-substrate notch at the two cell ends as in BN_AND2_1; between them, above the two mirrored control strips, the four input poly bridges nested one above the other (B, AN, A, BN), the B and AN li1 drops in the middle gap, the A and BN pads on their right legs with met1 pins on the fourth track, the phi2 pads, the BOOT/BOOTB risers, the x strap on met1 on the fourth track, the y strap on the phi3 track beside a phi3 bar segment, and the met1 phi0/phi2 bars.

## Pins

| pin | direction | phase | use |
|---|---|---|---|
| A | input | phi3 | signal |
| AN | input | phi3 | signal |
| B | input | phi3 | signal |
| BN | input | phi3 | signal |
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
| tt_025C_1v80 | pass | 35 MHz | 1.7882 V | -0.0004 V | 2.516-2.683 V | 17.752+-0.719+13.139 = 30.172 fJ | 2.5284 V (X2, gb off) |
| ss_100C_1v80 | pass | 25 MHz | 1.7425 V | 0.0009 V | 2.4094-2.636 V | 18.344+-0.694+12.743 = 30.393 fJ | 2.4855 V (X2, gb off) |
| ss_100C_1v60 | FAIL | none | 0.4328 V | 0.6133 V | 0.8969-1.9539 V | 9.174+-0.396+6.494 = 15.272 fJ | 1.9558 V (X2, gb off) |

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
| d0_0 | driver | 1.787 / -0.001 V, 1.007 / 2.535 V, 20.3-3.5-2.4 = 14.4 fJ | 1.768 / -0.001 V, 0.964 / 2.467 V, 21.0-3.5-2.4 = 15.1 fJ |
| d0_1 | driver | 1.796 / -0.069 V, 1.004 / 2.539 V, 5.9-3.7-2.1 = 0.1 fJ | 1.788 / -0.067 V, 0.961 / 2.475 V, 6.6-3.6-2.1 = 0.9 fJ |
| d1_0 | driver | 1.787 / -0.001 V, 1.007 / 2.535 V, 22.7-3.7-2.4 = 16.5 fJ | 1.768 / -0.001 V, 0.964 / 2.467 V, 23.4-3.7-2.5 = 17.2 fJ |
| d1_1 | driver | 1.794 / -0.106 V, 1.004 / 2.540 V, 5.9-3.9-2.1 = -0.2 fJ | 1.786 / -0.087 V, 0.961 / 2.477 V, 6.7-3.9-2.2 = 0.7 fJ |
| u0 | cell | 1.788 / -0.000 V, 0.888 / 2.516 V, 17.8-0.7+13.1 = 30.2 fJ | 1.742 / 0.001 V, 0.811 / 2.409 V, 18.3-0.7+12.7 = 30.4 fJ |
| l0 | load | 1.785 / -0.001 V, 1.003 / 2.531 V, 21.6-4.0-1.9 = 15.8 fJ | 1.765 / -0.001 V, 0.959 / 2.462 V, 22.3-3.9-2.0 = 16.5 fJ |
| l1 | load | 1.796 / -0.187 V, 1.004 / 2.540 V, 5.6-3.8-2.1 = -0.2 fJ | 1.790 / -0.150 V, 0.961 / 2.477 V, 6.3-3.7-2.1 = 0.5 fJ |

## Gate oxide and device voltages (25 MHz bench, extracted netlist)

Rating of the 1.8 V devices: google/skywater-pdk, docs/rules/device-details/nfet_01v8_lvt/index.rst: "V_DS = 0 to 1.95V, V_GS = 0 to 1.95V, V_BS = +0.3 to -1.95V".
Each device's oxide is judged as the rating means it: Vgs and Vgd while the device conducts
(channel formed: gate above the lower of source/drain by more than the instance's own threshold,
ngspice's BSIM4 vth at that corner and moment, with its body effect), Vgb while it does not.
Magnitudes |Vg - Vx|; devices are the extracted netlist's, with their gate, drain and source nets.

| corner | Vgs on max | Vgd on max | Vgb off max | V_DS max | V_BS min / max |
|---|---|---|---|---|---|
| tt_025C_1v80 | 1.9457 V X6 (g phi2, d a_897_74, s BOOT) | 1.9456 V X6 (g phi2, d a_897_74, s BOOT) | 2.5284 V X2 (g BOOT, d phi0, s OUT) | 1.8693 V X1 (g BOOT, d OUT, s phi0) | -1.8039 V / 0.3730 V |
| ss_100C_1v80 | 1.9644 V X6 (g phi2, d a_897_74, s BOOT) | 1.9643 V X6 (g phi2, d a_897_74, s BOOT) | 2.4855 V X2 (g BOOT, d phi0, s OUT) | 1.8736 V X1 (g BOOT, d OUT, s phi0) | -1.8041 V / 0.3513 V |
| ss_100C_1v60 (reported only) | 1.7757 V X6 (g phi2, d a_897_74, s BOOT) | 1.7756 V X6 (g phi2, d a_897_74, s BOOT) | 1.9558 V X2 (g BOOT, d phi0, s OUT) | 1.7196 V X0 (g AN, d a_1155_74, s phi3) | -1.3670 V / 0.3361 V |

Every device (1.95 V rating; Vgs on / Vgd on / Vgb off / V_DS max, '-' where the device never conducts):

| device | tt_025C_1v80 | ss_100C_1v80 |
|---|---|---|
| X0 (g AN, d a_1155_74, s phi3) | 0.07 / 0.77 / 1.80 / 1.85 | 0.11 / 0.80 / 1.80 / 1.85 |
| X1 (g BOOT, d OUT, s phi0) | 1.05 / 1.05 / 2.53 / 1.87 | 1.02 / 1.01 / 2.49 / 1.87 |
| X2 (g BOOT, d phi0, s OUT) | 1.05 / 1.05 / 2.53 / 1.87 | 1.01 / 1.02 / 2.49 / 1.87 |
| X3 (g BN, d x, s a_897_74) | 1.80 / 1.80 / 1.79 / 1.48 | 1.80 / 1.80 / 1.79 / 1.46 |
| X4 (g BOOTB, d OUTB, s phi0) | 1.04 / 1.04 / 2.52 / 1.81 | 1.00 / 1.00 / 2.48 / 1.82 |
| X5 (g A, d phi3, s x) | 0.77 / 0.07 / 1.80 / 1.80 | 0.80 / 0.11 / 1.80 / 1.80 |
| X6 (g phi2, d a_897_74, s BOOT) | 1.95 / 1.95 / 1.79 / 1.86 | 1.96 / 1.96 / 1.76 / 1.79 |
| X7 (g BN, d a_1582_74, s a_1155_74) | 1.80 / 1.80 / 1.79 / 1.45 | 1.80 / 1.80 / 1.78 / 1.41 |
| X8 (g AN, d VGND, s x) | 1.80 / 1.80 / 0.61 / 1.48 | 1.80 / 1.80 / 0.61 / 1.46 |
| X9 (g B, d a_897_74, s a_1155_74) | 1.80 / 1.80 / 1.80 / 1.44 | 1.80 / 1.80 / 1.80 / 1.41 |
| X10 (g phi2, d BOOTB, s a_1582_74) | 1.93 / 1.93 / 1.77 / 1.70 | 1.94 / 1.94 / 1.77 / 1.64 |
| X11 (g A, d a_1155_74, s VGND) | 1.80 / 1.80 / 0.62 / 1.44 | 1.80 / 1.80 / 0.61 / 1.41 |
| X12 (g B, d x, s a_1582_74) | 1.80 / 1.80 / 1.79 / 1.34 | 1.80 / 1.80 / 1.79 / 1.34 |
| X13 (g BOOTB, d phi0, s OUTB) | 1.04 / 1.04 / 2.52 / 1.81 | 1.00 / 1.00 / 2.48 / 1.82 |

Beyond the rating:

- tt_025C_1v80:
  - Vgb off 2.5284 V, 0.58 V over 1.95 V: X2 (g BOOT, d phi0, s OUT), pair gb, at 373.1 ns, gate -0.0038 V from its threshold (0.743 V)
  - V_BS +0.3730 V, 0.07 V beyond +0.3 V: X0 (g AN, d a_1155_74, s phi3), pair bd, at 310.06 ns
- ss_100C_1v80:
  - Vgs on 1.9644 V, 0.01 V over 1.95 V: X6 (g phi2, d a_897_74, s BOOT), pair gs, at 1070 ns, gate +1.3728 V from its threshold (0.592 V)
  - Vgd on 1.9643 V, 0.01 V over 1.95 V: X6 (g phi2, d a_897_74, s BOOT), pair gd, at 1070 ns, gate +1.3728 V from its threshold (0.592 V)
  - Vgb off 2.4855 V, 0.54 V over 1.95 V: X2 (g BOOT, d phi0, s OUT), pair gb, at 253.5 ns, gate -0.0040 V from its threshold (0.709 V)
  - V_BS +0.3513 V, 0.05 V beyond +0.3 V: X0 (g AN, d a_1155_74, s phi3), pair bd, at 310.06 ns
- ss_100C_1v60:
  - Vgb off 1.9558 V, 0.01 V over 1.95 V: X2 (g BOOT, d phi0, s OUT), pair gb, at 1020 ns, gate -0.0628 V from its threshold (0.661 V)
  - V_BS +0.3361 V, 0.04 V beyond +0.3 V: X0 (g AN, d a_1155_74, s phi3), pair bd, at 310.06 ns

Not rated as oxide figures, stated so that no stress is left out (sign-off corners):

- tt_025C_1v80: gate to source/drain of a device while off (its gate-overlap oxide) up to 2.6830 V, X6 (g phi2, d a_897_74, s BOOT) pair gs; gate to bulk while conducting (the channel between them) up to 2.6838 V, X2 (g BOOT, d phi0, s OUT), its gate +0.1414 V from its threshold
- ss_100C_1v80: gate to source/drain of a device while off (its gate-overlap oxide) up to 2.6360 V, X6 (g phi2, d a_897_74, s BOOT) pair gs; gate to bulk while conducting (the channel between them) up to 2.6370 V, X2 (g BOOT, d phi0, s OUT), its gate +0.1293 V from its threshold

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
| tt_025C_1v80 | 8, 12, 16 | 2, 5, 10 | 0.023-0.071 ns | 11.625 ns | 0.000 ns |
| ss_100C_1v80 | 10, 14, 20 | 2, 5, 10 | 0.035-0.107 ns | 13.562 ns | 0.109 ns |

ss_100C_1v60 has no Liberty: at 1.6 V the bootstrap node precharges to about 0.8 V
and would need ~98 % bootstrap gain to pass a full level; the cell does not operate there.
