# BN_AO21_1

BNCRL AND-OR stage: OUT = (A&B)|C, OUTB = ~((A&B)|C), latched on the cell's phi0

![layout](layout.png)

Size 16.1 x 2.72 um (35 unithd sites), area 43.79 um2.

Upper (nwell) half: from the left: the BOOTB discharge (lower row only, at the edge), the 1.36-wide (A-B)||C BOOT precharge stack and the pass devices (M1A/B, M6A/B: 1.36/1.0 fingers) in the p-substrate notch, a second device row over the lower-half row (M7/M9, and the devices the lower row's BN, AN, CN gate lines form there on pb, 0.62 wide), and the BOOTB precharge ((AN||BN) then CN, 1.36 wide, full notch height); the nwell stays as 0.84 um stubs at both cell edges and a 0.84 um strip under VPWR; above the rows the input pads and met1 pins, the B and C poly bridges, the phi2 contact, CN, BOOTB and db on li1 along the top.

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
| tt_025C_1v80 | pass | 35 MHz | 1.7831 V | -0.0005 V | 2.4684-2.7391 V | 15.39+-0.989+8.873 = 23.274 fJ | 2.5152 V (X4, gb off) |
| ss_100C_1v80 | pass | 25 MHz | 1.7357 V | 0.0007 V | 2.378-2.7168 V | 15.547+-0.927+8.868 = 23.488 fJ | 2.5211 V (X11, gb off) |
| ss_100C_1v60 | FAIL | none | 0.3949 V | 0.6713 V | 0.9546-2.2949 V | 11.236+-0.646+4.997 = 15.588 fJ | 2.2868 V (X4, gb off) |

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
| d0_0 | driver | 1.787 / -0.001 V, 1.007 / 2.535 V, 22.2-3.2-2.4 = 16.6 fJ | 1.768 / -0.001 V, 0.964 / 2.467 V, 22.9-3.2-2.5 = 17.2 fJ |
| d0_1 | driver | 1.796 / -0.008 V, 1.004 / 2.538 V, 6.0-3.5-2.1 = 0.4 fJ | 1.787 / -0.017 V, 0.961 / 2.474 V, 6.7-3.4-2.1 = 1.2 fJ |
| d1_0 | driver | 1.787 / -0.001 V, 1.007 / 2.535 V, 21.2-3.2-2.4 = 15.5 fJ | 1.768 / -0.001 V, 0.964 / 2.467 V, 21.9-3.2-2.5 = 16.2 fJ |
| d1_1 | driver | 1.796 / -0.029 V, 1.004 / 2.538 V, 6.1-3.5-2.1 = 0.6 fJ | 1.788 / -0.033 V, 0.961 / 2.474 V, 6.9-3.4-2.1 = 1.4 fJ |
| d2_0 | driver | 1.787 / -0.001 V, 1.007 / 2.535 V, 18.1-3.5-2.3 = 12.3 fJ | 1.768 / -0.001 V, 0.964 / 2.467 V, 18.9-3.5-2.4 = 13.0 fJ |
| d2_1 | driver | 1.795 / -0.085 V, 1.004 / 2.539 V, 6.0-3.7-2.0 = 0.3 fJ | 1.785 / -0.078 V, 0.961 / 2.475 V, 6.7-3.6-2.1 = 1.0 fJ |
| u0 | cell | 1.783 / -0.001 V, 0.933 / 2.468 V, 15.4-1.0+8.9 = 23.3 fJ | 1.736 / 0.001 V, 0.872 / 2.378 V, 15.5-0.9+8.9 = 23.5 fJ |
| l0 | load | 1.785 / -0.001 V, 1.002 / 2.531 V, 16.2-4.3-1.8 = 10.2 fJ | 1.765 / -0.001 V, 0.959 / 2.462 V, 16.9-4.2-1.8 = 10.8 fJ |
| l1 | load | 1.796 / -0.180 V, 1.004 / 2.540 V, 5.4-4.1-2.0 = -0.7 fJ | 1.790 / -0.134 V, 0.961 / 2.477 V, 5.9-4.1-2.0 = -0.2 fJ |

## Gate oxide and device voltages (25 MHz bench, extracted netlist)

Rating of the 1.8 V devices: google/skywater-pdk, docs/rules/device-details/nfet_01v8_lvt/index.rst: "V_DS = 0 to 1.95V, V_GS = 0 to 1.95V, V_BS = +0.3 to -1.95V".
Each device's oxide is judged as the rating means it: Vgs and Vgd while the device conducts
(channel formed: gate above the lower of source/drain by more than the instance's own threshold,
ngspice's BSIM4 vth at that corner and moment, with its body effect), Vgb while it does not.
Magnitudes |Vg - Vx|; devices are the extracted netlist's, with their gate, drain and source nets.

| corner | Vgs on max | Vgd on max | Vgb off max | V_DS max | V_BS min / max |
|---|---|---|---|---|---|
| tt_025C_1v80 | 2.1302 V X21 (g phi2, d a_2349_74, s BOOT) | 2.1303 V X14 (g phi2, d BOOT, s p) | 2.5152 V X4 (g BOOT, d OUT, s phi0) | 2.3001 V X9 (g phi2, d a_2349_222, s BOOTB) | -1.8146 V / 0.4990 V |
| ss_100C_1v80 | 2.0900 V X21 (g phi2, d a_2349_74, s BOOT) | 2.0900 V X14 (g phi2, d BOOT, s p) | 2.5211 V X11 (g BOOTB, d OUTB, s phi0) | 2.1987 V X9 (g phi2, d a_2349_222, s BOOTB) | -1.8158 V / 0.4633 V |
| ss_100C_1v60 (reported only) | 1.8252 V X21 (g phi2, d a_2349_74, s BOOT) | 1.8253 V X14 (g phi2, d BOOT, s p) | 2.2868 V X4 (g BOOT, d OUT, s phi0) | 1.9666 V X21 (g phi2, d a_2349_74, s BOOT) | -1.5998 V / 0.4368 V |

Every device (1.95 V rating; Vgs on / Vgd on / Vgb off / V_DS max, '-' where the device never conducts):

| device | tt_025C_1v80 | ss_100C_1v80 |
|---|---|---|
| X0 (g BOOT, d phi0, s OUT) | 1.14 / 1.14 / 2.51 / 1.88 | 1.12 / 1.12 / 2.50 / 1.88 |
| X1 (g BN, d a_2349_222, s a_2349_222) | 1.83 / 1.83 / 1.79 / 0.00 | 1.83 / 1.83 / 1.79 / 0.00 |
| X2 (g BOOTB, d phi0, s OUTB) | 1.08 / 1.08 / 2.50 / 1.82 | 1.06 / 1.06 / 2.52 / 1.83 |
| X3 (g phi2, d BOOTB, s db) | 2.09 / 2.09 / 1.80 / 1.51 | 2.05 / 2.05 / 1.78 / 1.49 |
| X4 (g BOOT, d OUT, s phi0) | 1.14 / 1.14 / 2.52 / 1.88 | 1.12 / 1.12 / 2.50 / 1.88 |
| X5 (g AN, d VGND, s a_2435_74) | 1.80 / 1.80 / 0.58 / 1.10 | 1.80 / 1.80 / 0.62 / 1.06 |
| X6 (g B, d VGND, s a_275_74) | 1.80 / 1.80 / 0.62 / 1.25 | 1.80 / 1.80 / 0.63 / 1.23 |
| X7 (g BN, d a_2435_74, s VGND) | 1.80 / 1.80 / 0.58 / 1.10 | 1.80 / 1.80 / 0.62 / 1.06 |
| X8 (g BN, d phi3, s a_2797_74) | - / - / 1.80 / 1.82 | 0.70 / 0.10 / 1.80 / 1.83 |
| X9 (g phi2, d a_2349_222, s BOOTB) | 2.09 / 2.09 / 1.80 / 2.30 | 2.05 / 2.04 / 1.78 / 2.20 |
| X10 (g CN, d a_2435_74, s a_2349_74) | 1.80 / 1.80 / 1.78 / 1.27 | 1.80 / 1.80 / 1.78 / 1.25 |
| X11 (g BOOTB, d OUTB, s phi0) | 1.08 / 1.08 / 2.50 / 1.82 | 1.06 / 1.06 / 2.52 / 1.83 |
| X12 (g C, d db, s VGND) | 1.80 / 1.80 / 0.62 / 1.36 | 1.80 / 1.80 / 0.63 / 1.33 |
| X13 (g B, d a_723_74, s p) | 1.81 / 1.81 / 1.79 / 1.36 | 1.81 / 1.81 / 1.79 / 1.38 |
| X14 (g phi2, d BOOT, s p) | 2.13 / 2.13 / 1.80 / 2.24 | 2.09 / 2.09 / 1.80 / 2.16 |
| X15 (g AN, d a_2797_74, s phi3) | 0.03 / 0.71 / 1.80 / 1.82 | 0.10 / 0.72 / 1.80 / 1.83 |
| X16 (g A, d a_275_74, s db) | 1.80 / 1.80 / 1.79 / 1.52 | 1.80 / 1.80 / 1.79 / 1.45 |
| X17 (g AN, d a_2349_222, s a_2349_222) | 1.83 / 1.83 / 1.79 / 0.00 | 1.84 / 1.84 / 1.79 / 0.00 |
| X18 (g CN, d a_2797_74, s a_2349_222) | 1.82 / 1.82 / 1.80 / 1.60 | 1.82 / 1.82 / 1.80 / 1.59 |
| X19 (g A, d phi3, s a_723_74) | 0.69 / 0.07 / 1.79 / 1.81 | 0.71 / 0.11 / 1.79 / 1.82 |
| X20 (g CN, d a_2349_222, s a_2349_222) | 1.82 / 1.82 / 1.79 / 0.00 | 1.82 / 1.82 / 1.79 / 0.00 |
| X21 (g phi2, d a_2349_74, s BOOT) | 2.13 / 2.13 / 1.80 / 2.19 | 2.09 / 2.09 / 1.80 / 2.16 |
| X22 (g C, d p, s phi3) | 0.07 / 0.69 / 1.79 / 1.83 | 0.11 / 0.70 / 1.79 / 1.84 |

Beyond the rating:

- tt_025C_1v80:
  - Vgs on 2.1302 V, 0.18 V over 1.95 V: X21 (g phi2, d a_2349_74, s BOOT), pair gs, at 710 ns, gate +1.5848 V from its threshold (0.545 V)
  - Vgd on 2.1303 V, 0.18 V over 1.95 V: X14 (g phi2, d BOOT, s p), pair gd, at 710 ns, gate +1.5846 V from its threshold (0.546 V)
  - Vgb off 2.5152 V, 0.57 V over 1.95 V: X4 (g BOOT, d OUT, s phi0), pair gb, at 1012.7 ns, gate -0.0181 V from its threshold (0.743 V)
  - V_DS -2.3001 V, 0.35 V beyond 1.95 V: X9 (g phi2, d a_2349_222, s BOOTB), at 980 ns
  - V_BS +0.4990 V, 0.20 V beyond +0.3 V: X14 (g phi2, d BOOT, s p), pair bs, at 700 ns
- ss_100C_1v80:
  - Vgs on 2.0900 V, 0.14 V over 1.95 V: X21 (g phi2, d a_2349_74, s BOOT), pair gs, at 710 ns, gate +1.5226 V from its threshold (0.567 V)
  - Vgd on 2.0900 V, 0.14 V over 1.95 V: X14 (g phi2, d BOOT, s p), pair gd, at 710 ns, gate +1.5224 V from its threshold (0.568 V)
  - Vgb off 2.5211 V, 0.57 V over 1.95 V: X11 (g BOOTB, d OUTB, s phi0), pair gb, at 896.1 ns, gate -0.0002 V from its threshold (0.712 V)
  - V_DS -2.1987 V, 0.25 V beyond 1.95 V: X9 (g phi2, d a_2349_222, s BOOTB), at 980 ns
  - V_BS +0.4633 V, 0.16 V beyond +0.3 V: X14 (g phi2, d BOOT, s p), pair bs, at 700 ns
- ss_100C_1v60:
  - Vgb off 2.2868 V, 0.34 V over 1.95 V: X4 (g BOOT, d OUT, s phi0), pair gb, at 577.5 ns, gate -0.0000 V from its threshold (0.689 V)
  - V_DS -1.9666 V, 0.02 V beyond 1.95 V: X21 (g phi2, d a_2349_74, s BOOT), at 580 ns
  - V_BS +0.4368 V, 0.14 V beyond +0.3 V: X14 (g phi2, d BOOT, s p), pair bs, at 700 ns

Not rated as oxide figures, stated so that no stress is left out (sign-off corners):

- tt_025C_1v80: gate to source/drain of a device while off (its gate-overlap oxide) up to 2.7391 V, X21 (g phi2, d a_2349_74, s BOOT) pair gs; gate to bulk while conducting (the channel between them) up to 2.7453 V, X4 (g BOOT, d OUT, s phi0), its gate +0.1945 V from its threshold
- ss_100C_1v80: gate to source/drain of a device while off (its gate-overlap oxide) up to 2.7168 V, X14 (g phi2, d BOOT, s p) pair gd; gate to bulk while conducting (the channel between them) up to 2.7237 V, X4 (g BOOT, d OUT, s phi0), its gate +0.2054 V from its threshold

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
| tt_025C_1v80 | 8, 12, 16 | 2, 5, 10 | 0.022-0.062 ns | 11.625 ns | 0.047 ns |
| ss_100C_1v80 | 10, 14, 20 | 2, 5, 10 | 0.033-0.091 ns | 13.453 ns | 0.055 ns |

ss_100C_1v60 has no Liberty: at 1.6 V the bootstrap node precharges to about 0.8 V
and would need ~98 % bootstrap gain to pass a full level; the cell does not operate there.
