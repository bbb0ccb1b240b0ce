# BN_AND3_1

BNCRL 3-input AND/NAND stage: OUT = A&B&C, OUTB = ~(A&B&C), latched on the cell's phi0

![layout](layout.png)

Size 14.26 x 2.72 um (31 unithd sites), area 38.79 um2.

Upper (nwell) half: a second device row (the BOOTB precharge AN/BN/CN and the phi2 pair M7/M9, 0.62 wide) in the p-substrate notch above the lower-half row, gate lines shared with it; the pass devices (M1A/B, M6A/B: 1.36/1.0 fingers) and the 1.36-wide A-B-C precharge stack stand in the notch to its right; the nwell stays as 0.84 um stubs at both cell edges and a 0.84 um strip under VPWR; above the rows the input pads and met1 pins, the A-A' and B-B' poly bridges, the phi2 contact and BOOTB/db1 on li1 along the top.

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
| tt_025C_1v80 | pass | 35 MHz | 1.7769 V | -0.0002 V | 2.4852-2.7272 V | 7.071+-0.937+2.164 = 8.298 fJ | 2.5328 V (X15, gb off) |
| ss_100C_1v80 | pass | 25 MHz | 1.7218 V | 0.0007 V | 2.3835-2.706 V | 7.257+-0.841+2.244 = 8.66 fJ | 2.5145 V (X15, gb off) |
| ss_100C_1v60 | FAIL | none | 0.3714 V | 0.7278 V | 0.9945-2.2049 V | 8.56+-0.604+1.284 = 9.24 fJ | 2.2313 V (X15, gb off) |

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
| d0_0 | driver | 1.787 / -0.001 V, 1.007 / 2.535 V, 22.3-3.2-2.4 = 16.6 fJ | 1.768 / -0.001 V, 0.964 / 2.467 V, 23.1-3.2-2.5 = 17.4 fJ |
| d0_1 | driver | 1.796 / -0.097 V, 1.004 / 2.539 V, 5.9-3.5-2.1 = 0.4 fJ | 1.789 / -0.091 V, 0.961 / 2.475 V, 6.7-3.4-2.1 = 1.2 fJ |
| d1_0 | driver | 1.787 / -0.001 V, 1.007 / 2.535 V, 21.2-3.2-2.4 = 15.5 fJ | 1.768 / -0.001 V, 0.964 / 2.467 V, 22.0-3.2-2.5 = 16.3 fJ |
| d1_1 | driver | 1.796 / -0.078 V, 1.004 / 2.539 V, 6.0-3.4-2.1 = 0.5 fJ | 1.789 / -0.081 V, 0.961 / 2.475 V, 6.8-3.4-2.1 = 1.3 fJ |
| d2_0 | driver | 1.787 / -0.001 V, 1.007 / 2.535 V, 18.1-3.5-2.3 = 12.3 fJ | 1.768 / -0.001 V, 0.964 / 2.467 V, 18.9-3.5-2.4 = 13.0 fJ |
| d2_1 | driver | 1.796 / -0.098 V, 1.004 / 2.539 V, 6.2-3.7-2.0 = 0.5 fJ | 1.789 / -0.095 V, 0.961 / 2.475 V, 6.9-3.6-2.1 = 1.2 fJ |
| u0 | cell | 1.777 / -0.000 V, 0.915 / 2.485 V, 7.1-0.9+2.2 = 8.3 fJ | 1.722 / 0.001 V, 0.857 / 2.384 V, 7.3-0.8+2.2 = 8.7 fJ |
| l0 | load | 1.785 / -0.001 V, 1.002 / 2.531 V, 8.7-2.7-1.5 = 4.5 fJ | 1.765 / -0.001 V, 0.958 / 2.462 V, 9.3-2.6-1.6 = 5.0 fJ |
| l1 | load | 1.796 / -0.182 V, 1.004 / 2.540 V, 5.6-2.4-1.8 = 1.4 fJ | 1.790 / -0.134 V, 0.961 / 2.477 V, 6.0-2.4-1.8 = 1.8 fJ |

## Gate oxide and device voltages (25 MHz bench, extracted netlist)

Rating of the 1.8 V devices: google/skywater-pdk, docs/rules/device-details/nfet_01v8_lvt/index.rst: "V_DS = 0 to 1.95V, V_GS = 0 to 1.95V, V_BS = +0.3 to -1.95V".
Each device's oxide is judged as the rating means it: Vgs and Vgd while the device conducts
(channel formed: gate above the lower of source/drain by more than the instance's own threshold,
ngspice's BSIM4 vth at that corner and moment, with its body effect), Vgb while it does not.
Magnitudes |Vg - Vx|; devices are the extracted netlist's, with their gate, drain and source nets.

| corner | Vgs on max | Vgd on max | Vgb off max | V_DS max | V_BS min / max |
|---|---|---|---|---|---|
| tt_025C_1v80 | 2.2058 V X17 (g phi2, d p, s BOOT) | 2.2057 V X5 (g phi2, d BOOT, s a_281_74) | 2.5328 V X15 (g BOOTB, d phi0, s OUTB) | 2.2254 V X11 (g phi2, d BOOTB, s a_281_222) | -1.8123 V / 0.5300 V |
| ss_100C_1v80 | 2.0987 V X17 (g phi2, d p, s BOOT) | 2.0987 V X5 (g phi2, d BOOT, s a_281_74) | 2.5145 V X15 (g BOOTB, d phi0, s OUTB) | 2.1393 V X11 (g phi2, d BOOTB, s a_281_222) | -1.8168 V / 0.4810 V |
| ss_100C_1v60 (reported only) | 1.8632 V X17 (g phi2, d p, s BOOT) | 1.8631 V X5 (g phi2, d BOOT, s a_281_74) | 2.2313 V X15 (g BOOTB, d phi0, s OUTB) | 1.8786 V X0 (g A, d phi3, s a_2165_74) | -1.6027 V / 0.4696 V |

Every device (1.95 V rating; Vgs on / Vgd on / Vgb off / V_DS max, '-' where the device never conducts):

| device | tt_025C_1v80 | ss_100C_1v80 |
|---|---|---|
| X0 (g A, d phi3, s a_2165_74) | 0.70 / 0.07 / 1.79 / 2.14 | 0.71 / 0.11 / 1.79 / 2.08 |
| X1 (g BOOTB, d OUTB, s phi0) | 1.16 / 1.16 / 2.53 / 1.82 | 1.15 / 1.15 / 2.51 / 1.82 |
| X2 (g CN, d a_281_74, s VGND) | 1.80 / 1.80 / 0.58 / 1.04 | 1.80 / 1.80 / 0.62 / 1.01 |
| X3 (g B, d a_2513_74, s a_2427_74) | 1.80 / 1.80 / 1.79 / 1.52 | 1.80 / 1.80 / 1.79 / 1.47 |
| X4 (g AN, d a_281_222, s phi3) | 0.05 / 0.70 / 1.79 / 1.87 | 0.10 / 0.73 / 1.79 / 1.87 |
| X5 (g phi2, d BOOT, s a_281_74) | 2.21 / 2.21 / 1.72 / 1.85 | 2.10 / 2.10 / 1.70 / 1.81 |
| X6 (g BN, d VGND, s a_281_74) | 1.80 / 1.80 / 0.58 / 1.04 | 1.80 / 1.80 / 0.62 / 1.01 |
| X7 (g C, d db1, s a_2513_74) | 1.80 / 1.80 / 1.79 / 1.70 | 1.80 / 1.80 / 1.79 / 1.63 |
| X8 (g BOOT, d OUT, s phi0) | 0.99 / 1.00 / 2.49 / 1.89 | 0.95 / 0.96 / 2.39 / 1.88 |
| X9 (g phi2, d db1, s BOOTB) | 1.95 / 1.95 / 1.81 / 1.57 | 1.96 / 1.96 / 1.81 / 1.56 |
| X10 (g A, d a_2427_74, s VGND) | 1.80 / 1.80 / 0.62 / 1.28 | 1.80 / 1.80 / 0.60 / 1.27 |
| X11 (g phi2, d BOOTB, s a_281_222) | 1.95 / 1.95 / 1.81 / 2.23 | 1.96 / 1.96 / 1.81 / 2.14 |
| X12 (g BOOT, d phi0, s OUT) | 1.00 / 0.99 / 2.49 / 1.89 | 0.96 / 0.95 / 2.39 / 1.88 |
| X13 (g CN, d a_281_222, s phi3) | 0.04 / 0.70 / 1.80 / 1.87 | 0.10 / 0.72 / 1.80 / 1.87 |
| X14 (g C, d a_2093_74, s p) | 1.80 / 1.80 / 1.79 / 1.31 | 1.80 / 1.80 / 1.79 / 1.33 |
| X15 (g BOOTB, d phi0, s OUTB) | 1.16 / 1.16 / 2.53 / 1.82 | 1.15 / 1.15 / 2.51 / 1.82 |
| X16 (g BN, d phi3, s a_281_222) | 0.70 / 0.05 / 1.79 / 1.87 | 0.72 / 0.10 / 1.79 / 1.87 |
| X17 (g phi2, d p, s BOOT) | 2.21 / 2.21 / 1.74 / 2.02 | 2.10 / 2.10 / 1.70 / 1.94 |
| X18 (g B, d a_2165_74, s a_2093_74) | 1.80 / 1.80 / 1.79 / 1.42 | 1.80 / 1.80 / 1.79 / 1.43 |
| X19 (g AN, d a_281_74, s VGND) | 1.80 / 1.80 / 0.58 / 1.04 | 1.80 / 1.80 / 0.62 / 1.01 |

Beyond the rating:

- tt_025C_1v80:
  - Vgs on 2.2058 V, 0.26 V over 1.95 V: X17 (g phi2, d p, s BOOT), pair gs, at 510 ns, gate +1.6814 V from its threshold (0.524 V)
  - Vgd on 2.2057 V, 0.26 V over 1.95 V: X5 (g phi2, d BOOT, s a_281_74), pair gd, at 510 ns, gate +1.6817 V from its threshold (0.524 V)
  - Vgb off 2.5328 V, 0.58 V over 1.95 V: X15 (g BOOTB, d phi0, s OUTB), pair gb, at 852.5 ns, gate -0.0108 V from its threshold (0.744 V)
  - V_DS +2.2254 V, 0.28 V beyond 1.95 V: X11 (g phi2, d BOOTB, s a_281_222), at 1140 ns
  - V_BS +0.5300 V, 0.23 V beyond +0.3 V: X18 (g B, d a_2165_74, s a_2093_74), pair bd, at 500 ns
- ss_100C_1v80:
  - Vgs on 2.0987 V, 0.15 V over 1.95 V: X17 (g phi2, d p, s BOOT), pair gs, at 510 ns, gate +1.5351 V from its threshold (0.564 V)
  - Vgd on 2.0987 V, 0.15 V over 1.95 V: X5 (g phi2, d BOOT, s a_281_74), pair gd, at 510 ns, gate +1.5354 V from its threshold (0.563 V)
  - Vgb off 2.5145 V, 0.56 V over 1.95 V: X15 (g BOOTB, d phi0, s OUTB), pair gb, at 212.7 ns, gate -0.0025 V from its threshold (0.712 V)
  - V_DS +2.1393 V, 0.19 V beyond 1.95 V: X11 (g phi2, d BOOTB, s a_281_222), at 1140 ns
  - V_BS +0.4810 V, 0.18 V beyond +0.3 V: X17 (g phi2, d p, s BOOT), pair bd, at 618.7 ns
- ss_100C_1v60:
  - Vgb off 2.2313 V, 0.28 V over 1.95 V: X15 (g BOOTB, d phi0, s OUTB), pair gb, at 1134.9 ns, gate -0.0518 V from its threshold (0.689 V)
  - V_BS +0.4696 V, 0.17 V beyond +0.3 V: X17 (g phi2, d p, s BOOT), pair bd, at 259.5 ns

Not rated as oxide figures, stated so that no stress is left out (sign-off corners):

- tt_025C_1v80: gate to source/drain of a device while off (its gate-overlap oxide) up to 2.7272 V, X11 (g phi2, d BOOTB, s a_281_222) pair gd; gate to bulk while conducting (the channel between them) up to 2.7342 V, X15 (g BOOTB, d phi0, s OUTB), its gate +0.1806 V from its threshold
- ss_100C_1v80: gate to source/drain of a device while off (its gate-overlap oxide) up to 2.7060 V, X9 (g phi2, d db1, s BOOTB) pair gs; gate to bulk while conducting (the channel between them) up to 2.7139 V, X15 (g BOOTB, d phi0, s OUTB), its gate +0.1918 V from its threshold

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
| tt_025C_1v80 | 8, 12, 16 | 2, 5, 10 | 0.025-0.073 ns | 11.719 ns | 0.047 ns |
| ss_100C_1v80 | 10, 14, 20 | 2, 5, 10 | 0.037-0.106 ns | 13.672 ns | 0.055 ns |

ss_100C_1v60 has no Liberty: at 1.6 V the bootstrap node precharges to about 0.8 V
and would need ~98 % bootstrap gain to pass a full level; the cell does not operate there.
