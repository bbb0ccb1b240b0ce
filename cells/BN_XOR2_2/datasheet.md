# BN_XOR2_2

BNCRL 2-input XOR stage with 2x drive: OUT = A^B, OUTB = ~(A^B), latched on the cell's phi0; sized for 30 fF of wire plus one BN_BUF_1 input on each output (BN_XOR2_1: 3 fF)

![layout](layout.png)

Size 14.72 x 2.72 um (32 unithd sites), area 40.04 um2.

Upper (nwell) half: the four pass fingers (M1A/B, M6A/B: 1.36/1.0, as BN_XOR2_1) in the p-substrate notch at the two cell ends; the A-, AN- and BN-gated selectors (0.94) rise from the lower-half strip into the notch, under the AN bridge and the phi2 pads; above the control strips, as BN_XOR2_1: the four input poly bridges nested one above the other (B, AN, A, BN), the B and AN li1 drops in the middle gap, the A and BN pads on their right legs with met1 pins on the fourth track, the phi2 pads, the BOOT/BOOTB risers, the x strap on met1 on the fourth track, the y strap on the phi3 track beside a phi3 bar segment, and the met1 phi0/phi2 bars.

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
| tt_025C_1v80 | pass | 35 MHz | 1.7858 V | 0.0 V | 2.5294-2.7 V | 23.806+-0.642+14.285 = 37.449 fJ | 2.5481 V (X0, gb off) |
| ss_100C_1v80 | pass | 25 MHz | 1.6917 V | 0.0014 V | 2.4203-2.6632 V | 28.356+-0.605+14.094 = 41.845 fJ | 2.5135 V (X3, gb off) |
| ss_100C_1v60 | FAIL | none | 0.3872 V | 0.2976 V | 0.9144-1.9732 V | 23.949+-0.338+7.481 = 31.092 fJ | 1.9806 V (X3, gb off) |

Swing: OUT/OUTB reach the levels above; the bench passes a '1' at >= 0.9 VDD and a '0' at
<= 0.1 VDD, sampled mid phi0-high, against the Verilog model run in Icarus, at every stage of the
chain around the cell (next section); the cell's own figures are in this table.

## In a chain of extracted stages

Every input reaches the cell through two extracted BN_BUF_1 stages and its outputs drive two more
(bench `function`); every stage carries its design load (here 30 fF of wire per rail, besides the next stage's inputs) and is judged alike, so a level that sinks from stage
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
| d0_1 | driver | 1.796 / -0.064 V, 1.004 / 2.539 V, 5.9-3.7-2.1 = 0.2 fJ | 1.788 / -0.064 V, 0.961 / 2.475 V, 6.7-3.6-2.1 = 1.0 fJ |
| d1_0 | driver | 1.787 / -0.001 V, 1.007 / 2.535 V, 22.7-3.7-2.4 = 16.5 fJ | 1.768 / -0.001 V, 0.964 / 2.467 V, 23.4-3.7-2.5 = 17.2 fJ |
| d1_1 | driver | 1.795 / -0.102 V, 1.004 / 2.540 V, 5.8-3.9-2.1 = -0.3 fJ | 1.787 / -0.087 V, 0.961 / 2.477 V, 6.6-3.8-2.2 = 0.6 fJ |
| u0 | cell | 1.786 / 0.000 V, 0.898 / 2.529 V, 23.8-0.6+14.3 = 37.4 fJ | 1.692 / 0.001 V, 0.826 / 2.420 V, 28.4-0.6+14.1 = 41.8 fJ |
| l0 | load | 1.786 / -0.001 V, 1.002 / 2.532 V, 21.5-3.7-2.3 = 15.4 fJ | 1.766 / -0.001 V, 0.957 / 2.463 V, 22.2-3.7-2.4 = 16.2 fJ |
| l1 | load | 1.796 / -0.188 V, 1.004 / 2.540 V, 5.6-3.8-2.1 = -0.2 fJ | 1.790 / -0.150 V, 0.961 / 2.477 V, 6.3-3.7-2.1 = 0.5 fJ |

## Gate oxide and device voltages (25 MHz bench, extracted netlist)

Rating of the 1.8 V devices: google/skywater-pdk, docs/rules/device-details/nfet_01v8_lvt/index.rst: "V_DS = 0 to 1.95V, V_GS = 0 to 1.95V, V_BS = +0.3 to -1.95V".
Each device's oxide is judged as the rating means it: Vgs and Vgd while the device conducts
(channel formed: gate above the lower of source/drain by more than the instance's own threshold,
ngspice's BSIM4 vth at that corner and moment, with its body effect), Vgb while it does not.
Magnitudes |Vg - Vx|; devices are the extracted netlist's, with their gate, drain and source nets.

| corner | Vgs on max | Vgd on max | Vgb off max | V_DS max | V_BS min / max |
|---|---|---|---|---|---|
| tt_025C_1v80 | 1.8770 V X6 (g phi2, d a_897_74, s BOOT) | 1.8769 V X6 (g phi2, d a_897_74, s BOOT) | 2.5481 V X0 (g BOOTB, d OUTB, s phi0) | 1.8401 V X6 (g phi2, d a_897_74, s BOOT) | -1.8067 V / 0.3141 V |
| ss_100C_1v80 | 1.8941 V X6 (g phi2, d a_897_74, s BOOT) | 1.8940 V X6 (g phi2, d a_897_74, s BOOT) | 2.5135 V X3 (g BOOTB, d phi0, s OUTB) | 1.8291 V X1 (g BOOT, d OUT, s phi0) | -1.8060 V / 0.2886 V |
| ss_100C_1v60 (reported only) | 1.6933 V X6 (g phi2, d a_897_74, s BOOT) | 1.6931 V X6 (g phi2, d a_897_74, s BOOT) | 1.9806 V X3 (g BOOTB, d phi0, s OUTB) | 1.7169 V X2 (g AN, d a_1167_74, s phi3) | -1.3599 V / 0.2817 V |

Every device (1.95 V rating; Vgs on / Vgd on / Vgb off / V_DS max, '-' where the device never conducts):

| device | tt_025C_1v80 | ss_100C_1v80 |
|---|---|---|
| X0 (g BOOTB, d OUTB, s phi0) | 1.05 / 1.05 / 2.55 / 1.81 | 1.01 / 1.02 / 2.51 / 1.81 |
| X1 (g BOOT, d OUT, s phi0) | 1.07 / 1.07 / 2.53 / 1.83 | 1.04 / 1.04 / 2.49 / 1.83 |
| X2 (g AN, d a_1167_74, s phi3) | 0.07 / 0.73 / 1.79 / 1.83 | 0.11 / 0.75 / 1.79 / 1.82 |
| X3 (g BOOTB, d phi0, s OUTB) | 1.05 / 1.05 / 2.55 / 1.81 | 1.02 / 1.01 / 2.51 / 1.81 |
| X4 (g BOOT, d phi0, s OUT) | 1.07 / 1.07 / 2.54 / 1.83 | 1.04 / 1.04 / 2.49 / 1.83 |
| X5 (g BN, d x, s a_897_74) | 1.80 / 1.80 / 1.79 / 1.44 | 1.80 / 1.80 / 1.79 / 1.43 |
| X6 (g phi2, d a_897_74, s BOOT) | 1.88 / 1.88 / 1.79 / 1.84 | 1.89 / 1.89 / 1.79 / 1.76 |
| X7 (g BN, d a_1582_74, s a_1167_74) | 1.80 / 1.80 / 1.79 / 1.41 | 1.80 / 1.80 / 1.78 / 1.40 |
| X8 (g phi2, d BOOTB, s a_1582_74) | 1.87 / 1.87 / 1.81 / 1.67 | 1.89 / 1.89 / 1.77 / 1.59 |
| X9 (g AN, d VGND, s x) | 1.80 / 1.80 / 0.62 / 1.44 | 1.80 / 1.80 / 0.59 / 1.43 |
| X10 (g B, d x, s a_1582_74) | 1.80 / 1.80 / 1.79 / 1.26 | 1.80 / 1.80 / 1.79 / 1.26 |
| X11 (g A, d a_1167_74, s VGND) | 1.80 / 1.80 / 0.62 / 1.41 | 1.80 / 1.80 / 0.59 / 1.40 |
| X12 (g A, d phi3, s x) | 0.73 / 0.07 / 1.79 / 1.80 | 0.75 / 0.11 / 1.79 / 1.80 |
| X13 (g B, d a_897_74, s a_1167_74) | 1.80 / 1.80 / 1.79 / 1.40 | 1.80 / 1.80 / 1.79 / 1.39 |

Beyond the rating:

- tt_025C_1v80:
  - Vgb off 2.5481 V, 0.60 V over 1.95 V: X0 (g BOOTB, d OUTB, s phi0), pair gb, at 1060 ns, gate -0.0015 V from its threshold (0.745 V)
  - V_BS +0.3141 V, 0.01 V beyond +0.3 V: X2 (g AN, d a_1167_74, s phi3), pair bd, at 710.06 ns
- ss_100C_1v80:
  - Vgb off 2.5135 V, 0.56 V over 1.95 V: X3 (g BOOTB, d phi0, s OUTB), pair gb, at 500.02 ns, gate -0.0019 V from its threshold (0.712 V)
- ss_100C_1v60:
  - Vgb off 1.9806 V, 0.03 V over 1.95 V: X3 (g BOOTB, d phi0, s OUTB), pair gb, at 1140.06 ns, gate -0.0325 V from its threshold (0.661 V)

Not rated as oxide figures, stated so that no stress is left out (sign-off corners):

- tt_025C_1v80: gate to source/drain of a device while off (its gate-overlap oxide) up to 2.7000 V, X6 (g phi2, d a_897_74, s BOOT) pair gs; gate to bulk while conducting (the channel between them) up to 2.7013 V, X4 (g BOOT, d phi0, s OUT), its gate +0.1580 V from its threshold
- ss_100C_1v80: gate to source/drain of a device while off (its gate-overlap oxide) up to 2.6632 V, X6 (g phi2, d a_897_74, s BOOT) pair gs; gate to bulk while conducting (the channel between them) up to 2.6647 V, X4 (g BOOT, d phi0, s OUT), its gate +0.1558 V from its threshold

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
| tt_025C_1v80 | 8, 12, 16 | 2, 5, 10 | 0.023-0.068 ns | 11.625 ns | 0.047 ns |
| ss_100C_1v80 | 10, 14, 20 | 2, 5, 10 | 0.034-0.102 ns | 13.562 ns | 0.055 ns |

ss_100C_1v60 has no Liberty: at 1.6 V the bootstrap node precharges to about 0.8 V
and would need ~98 % bootstrap gain to pass a full level; the cell does not operate there.
