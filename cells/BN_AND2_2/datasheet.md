# BN_AND2_2

BNCRL 2-input AND/NAND stage with 2x drive: OUT = A&B, OUTB = ~(A&B), latched on the cell's phi0; sized for 30 fF of wire plus one BN_BUF_1 input on each output (BN_AND2_1: 3 fF)

![layout](layout.png)

Size 15.18 x 2.72 um (33 unithd sites), area 41.29 um2.

Upper (nwell) half: the pass devices (M1A/B, M6A/B: 1.36/1.15 fingers, longer than BN_AND2_1's for more gate capacitance on BOOT/BOOTB) in the p-substrate notch at the two cell ends; the nwell stays as 0.84 um stubs at both cell edges and a 0.84 um strip under VPWR; between the pass strips, above the two control chains, run the input crossings (BN and AN poly bridges, A on met1 on the phi1 track, B on li1 along the top), the BOOT/BOOTB risers and the met1 power-clock bars.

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
| tt_025C_1v80 | pass | 25 MHz | 1.7574 V | -0.0001 V | 2.4855-2.6969 V | 26.689+-2.518+6.03 = 30.201 fJ | 2.5122 V (X0, gb off) |
| ss_100C_1v80 | pass | 25 MHz | 1.6301 V | 0.001 V | 2.3514-2.6537 V | 31.497+-2.441+5.773 = 34.829 fJ | 2.5002 V (X0, gb off) |
| ss_100C_1v60 | FAIL | none | 0.371 V | 0.2959 V | 0.8374-1.9192 V | 26.801+-1.65+1.868 = 27.019 fJ | 1.9255 V (X5, gb off) |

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
| tt_025C_1v80 | function | pass | fails from u0 | not run (fails below) | not run (fails below) | not run (fails below) |
| ss_100C_1v80 | function | pass | fails from u0 | not run (fails below) | not run (fails below) | not run (fails below) |

Stages of the `function` bench at 25 MHz (OUT high min / low max mid phi0-plateau; bootstrap node of the side delivering '1': precharge when phi0 starts rising, peak on the plateau; energy per cycle phi0+phi2+phi3):

| stage | role | tt_025C_1v80: high / low, precharge / peak, energy | ss_100C_1v80: high / low, precharge / peak, energy |
|---|---|---|---|
| d0_0 | driver | 1.787 / -0.001 V, 1.007 / 2.535 V, 20.4-3.5-2.4 = 14.5 fJ | 1.768 / -0.001 V, 0.964 / 2.467 V, 21.1-3.5-2.4 = 15.2 fJ |
| d0_1 | driver | 1.790 / -0.106 V, 1.004 / 2.538 V, 7.2-3.7-2.1 = 1.4 fJ | 1.778 / -0.107 V, 0.961 / 2.473 V, 8.0-3.6-2.1 = 2.2 fJ |
| d1_0 | driver | 1.787 / -0.001 V, 1.007 / 2.535 V, 22.7-3.7-2.4 = 16.6 fJ | 1.768 / -0.001 V, 0.964 / 2.467 V, 23.5-3.7-2.5 = 17.3 fJ |
| d1_1 | driver | 1.795 / -0.104 V, 1.004 / 2.538 V, 6.6-3.9-2.1 = 0.5 fJ | 1.787 / -0.105 V, 0.961 / 2.474 V, 7.5-3.9-2.2 = 1.4 fJ |
| u0 | cell | 1.757 / -0.000 V, 0.914 / 2.486 V, 26.7-2.5+6.0 = 30.2 fJ | 1.630 / 0.001 V, 0.848 / 2.351 V, 31.5-2.4+5.8 = 34.8 fJ |
| l0 | load | 1.785 / -0.001 V, 1.000 / 2.531 V, 17.4-2.9-2.2 = 12.2 fJ | 1.766 / -0.001 V, 0.956 / 2.462 V, 18.1-2.8-2.3 = 13.0 fJ |
| l1 | load | 1.796 / -0.194 V, 1.004 / 2.540 V, 5.7-3.0-2.0 = 0.8 fJ | 1.790 / -0.156 V, 0.961 / 2.477 V, 6.4-2.9-2.0 = 1.4 fJ |

## Gate oxide and device voltages (25 MHz bench, extracted netlist)

Rating of the 1.8 V devices: google/skywater-pdk, docs/rules/device-details/nfet_01v8_lvt/index.rst: "V_DS = 0 to 1.95V, V_GS = 0 to 1.95V, V_BS = +0.3 to -1.95V".
Each device's oxide is judged as the rating means it: Vgs and Vgd while the device conducts
(channel formed: gate above the lower of source/drain by more than the instance's own threshold,
ngspice's BSIM4 vth at that corner and moment, with its body effect), Vgb while it does not.
Magnitudes |Vg - Vx|; devices are the extracted netlist's, with their gate, drain and source nets.

| corner | Vgs on max | Vgd on max | Vgb off max | V_DS max | V_BS min / max |
|---|---|---|---|---|---|
| tt_025C_1v80 | 1.9326 V X4 (g phi2, d a_1211_74, s BOOT) | 1.9326 V X10 (g phi2, d BOOT, s a_1030_74) | 2.5122 V X0 (g BOOTB, d OUTB, s phi0) | 2.3436 V X12 (g phi2, d a_1949_74, s BOOTB) | -1.8058 V / 0.4737 V |
| ss_100C_1v80 | 1.9136 V X4 (g phi2, d a_1211_74, s BOOT) | 1.9136 V X10 (g phi2, d BOOT, s a_1030_74) | 2.5002 V X0 (g BOOTB, d OUTB, s phi0) | 2.2776 V X12 (g phi2, d a_1949_74, s BOOTB) | -1.8066 V / 0.4413 V |
| ss_100C_1v60 (reported only) | 1.6866 V X4 (g phi2, d a_1211_74, s BOOT) | 1.6866 V X10 (g phi2, d BOOT, s a_1030_74) | 1.9255 V X5 (g BOOTB, d phi0, s OUTB) | 1.8691 V X9 (g A, d a_958_74, s phi3) | -1.3242 V / 0.4326 V |

Every device (1.95 V rating; Vgs on / Vgd on / Vgb off / V_DS max, '-' where the device never conducts):

| device | tt_025C_1v80 | ss_100C_1v80 |
|---|---|---|
| X0 (g BOOTB, d OUTB, s phi0) | 1.10 / 1.11 / 2.51 / 1.81 | 1.07 / 1.07 / 2.50 / 1.81 |
| X1 (g BOOT, d OUT, s phi0) | 1.03 / 1.04 / 2.51 / 1.83 | 1.00 / 1.01 / 2.40 / 1.83 |
| X2 (g B, d a_1030_74, s a_958_74) | 1.84 / 1.84 / 1.79 / 1.42 | 1.84 / 1.84 / 1.79 / 1.44 |
| X3 (g BN, d a_1211_74, s VGND) | 1.80 / 1.80 / 0.62 / 1.07 | 1.80 / 1.80 / 0.61 / 1.04 |
| X4 (g phi2, d a_1211_74, s BOOT) | 1.93 / 1.93 / 1.76 / 1.76 | 1.91 / 1.91 / 1.76 / 1.73 |
| X5 (g BOOTB, d phi0, s OUTB) | 1.11 / 1.10 / 2.51 / 1.81 | 1.07 / 1.07 / 2.50 / 1.81 |
| X6 (g B, d a_2021_74, s a_1949_74) | 1.80 / 1.80 / 1.77 / 1.34 | 1.80 / 1.80 / 1.77 / 1.27 |
| X7 (g AN, d VGND, s a_1211_74) | 1.80 / 1.80 / 0.62 / 1.07 | 1.80 / 1.80 / 0.62 / 1.04 |
| X8 (g phi2, d BOOTB, s a_1608_74) | 1.86 / 1.86 / 1.83 / 2.05 | 1.88 / 1.88 / 1.81 / 1.95 |
| X9 (g A, d a_958_74, s phi3) | 0.07 / 0.72 / 1.79 / 2.13 | 0.11 / 0.74 / 1.79 / 2.07 |
| X10 (g phi2, d BOOT, s a_1030_74) | 1.93 / 1.93 / 1.77 / 1.97 | 1.91 / 1.91 / 1.76 / 1.87 |
| X11 (g BN, d phi3, s a_1608_74) | 0.76 / 0.07 / 1.79 / 1.87 | 0.79 / 0.11 / 1.79 / 1.87 |
| X12 (g phi2, d a_1949_74, s BOOTB) | 1.86 / 1.86 / 1.83 / 2.34 | 1.88 / 1.88 / 1.81 / 2.28 |
| X13 (g BOOT, d phi0, s OUT) | 1.04 / 1.03 / 2.51 / 1.83 | 1.01 / 1.00 / 2.40 / 1.83 |
| X14 (g A, d VGND, s a_2021_74) | 1.80 / 1.80 / 0.61 / 1.12 | 1.80 / 1.80 / 0.62 / 1.09 |
| X15 (g AN, d a_1608_74, s phi3) | 0.07 / 0.76 / 1.79 / 1.87 | 0.11 / 0.79 / 1.78 / 1.87 |

Beyond the rating:

- tt_025C_1v80:
  - Vgb off 2.5122 V, 0.56 V over 1.95 V: X0 (g BOOTB, d OUTB, s phi0), pair gb, at 697.5 ns, gate -0.0222 V from its threshold (0.741 V)
  - V_DS -2.3436 V, 0.39 V beyond 1.95 V: X12 (g phi2, d a_1949_74, s BOOTB), at 1020 ns
  - V_BS +0.4737 V, 0.17 V beyond +0.3 V: X9 (g A, d a_958_74, s phi3), pair bd, at 380 ns
- ss_100C_1v80:
  - Vgb off 2.5002 V, 0.55 V over 1.95 V: X0 (g BOOTB, d OUTB, s phi0), pair gb, at 816.7 ns, gate -0.0004 V from its threshold (0.709 V)
  - V_DS -2.2776 V, 0.33 V beyond 1.95 V: X12 (g phi2, d a_1949_74, s BOOTB), at 1020 ns
  - V_BS +0.4413 V, 0.14 V beyond +0.3 V: X9 (g A, d a_958_74, s phi3), pair bd, at 380 ns
- ss_100C_1v60:
  - V_BS +0.4326 V, 0.13 V beyond +0.3 V: X9 (g A, d a_958_74, s phi3), pair bd, at 1020 ns

Not rated as oxide figures, stated so that no stress is left out (sign-off corners):

- tt_025C_1v80: gate to source/drain of a device while off (its gate-overlap oxide) up to 2.6969 V, X12 (g phi2, d a_1949_74, s BOOTB) pair gs; gate to bulk while conducting (the channel between them) up to 2.7014 V, X0 (g BOOTB, d OUTB, s phi0), its gate +0.1581 V from its threshold
- ss_100C_1v80: gate to source/drain of a device while off (its gate-overlap oxide) up to 2.6537 V, X12 (g phi2, d a_1949_74, s BOOTB) pair gs; gate to bulk while conducting (the channel between them) up to 2.6588 V, X0 (g BOOTB, d OUTB, s phi0), its gate +0.1493 V from its threshold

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
| tt_025C_1v80 | 8, 12, 16 | 2, 5, 10 | 0.029-0.082 ns | 11.719 ns | 0.047 ns |
| ss_100C_1v80 | 10, 14, 20 | 2, 5, 10 | 0.042-0.119 ns | 13.672 ns | 0.055 ns |

ss_100C_1v60 has no Liberty: at 1.6 V the bootstrap node precharges to about 0.8 V
and would need ~98 % bootstrap gain to pass a full level; the cell does not operate there.
