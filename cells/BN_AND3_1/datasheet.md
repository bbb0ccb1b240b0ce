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
| tt_025C_1v80 | pass | 25 MHz | 1.7849 V | -0.1436 V | 2.5021-2.7296 V | 4.669+-0.942+2.156 = 5.883 fJ | 2.5445 V (X15, gb off) |
| ss_100C_1v80 | FAIL | none | 1.7338 V | -0.0794 V | 2.3813-2.7023 V | 4.765+-0.827+2.235 = 6.173 fJ | 2.5121 V (X15, gb off) |
| ss_100C_1v60 | FAIL | none | 0.0359 V | 0.471 V | 0.1952-1.8482 V | 5.563+-0.511+0.578 = 5.63 fJ | 1.8639 V (X15, gb off) |

Swing: OUT/OUTB reach the levels above; the bench passes a '1' at >= 0.9 VDD and a '0' at
<= 0.1 VDD, sampled mid phi0-high, against the Verilog model run in Icarus, at every stage of the
chain around the cell (next section); the cell's own figures are in this table.

## In a chain of extracted stages

Every input reaches the cell through two extracted BN_BUF_1 stages and its outputs drive two more
(bench `function`); every stage carries its design load (here 3 fF of wire per rail, besides the next stage's inputs) and is judged alike, so a level that sinks from stage
to stage fails the cell.
The build runs 25 MHz, the committed fmax and the step above it; "(search)" is the verdict of
`make search` (`make search` on b1b0605, 2026-12-17), where the build did not run that bench.

| corner | bench | 25 MHz | 35 MHz | 50 MHz | 70 MHz | 100 MHz |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | function | pass | fails from l0 | not run (fails below) | not run (fails below) | not run (fails below) |
| ss_100C_1v80 | function | fails from l1 | not run (fails below) | not run (fails below) | not run (fails below) | not run (fails below) |

Stages of the `function` bench at 25 MHz (OUT high min / low max mid phi0-plateau; bootstrap node of the side delivering '1': precharge when phi0 starts rising, peak on the plateau; energy per cycle phi0+phi2+phi3):

| stage | role | tt_025C_1v80: high / low, precharge / peak, energy | ss_100C_1v80: high / low, precharge / peak, energy |
|---|---|---|---|
| d0_0 | driver | 1.791 / -0.173 V, 0.959 / 2.545 V, 7.5-2.2+9.1 = 14.3 fJ | 1.776 / -0.134 V, 0.902 / 2.465 V, 8.0-2.2+8.7 = 14.5 fJ |
| d0_1 | driver | 1.797 / -0.081 V, 0.935 / 2.519 V, 6.2-2.2+8.8 = 12.8 fJ | 1.774 / -0.052 V, 0.856 / 2.401 V, 6.8-2.2+8.1 = 12.8 fJ |
| d1_0 | driver | 1.791 / -0.165 V, 0.959 / 2.545 V, 7.5-2.2+8.1 = 13.3 fJ | 1.776 / -0.122 V, 0.902 / 2.465 V, 8.0-2.2+7.7 = 13.5 fJ |
| d1_1 | driver | 1.798 / -0.086 V, 0.935 / 2.519 V, 6.4-2.2+7.9 = 12.0 fJ | 1.773 / -0.072 V, 0.855 / 2.400 V, 7.0-2.2+7.2 = 12.0 fJ |
| d2_0 | driver | 1.791 / -0.160 V, 0.959 / 2.545 V, 7.6-2.4+5.2 = 10.4 fJ | 1.776 / -0.114 V, 0.902 / 2.465 V, 8.1-2.4+5.0 = 10.7 fJ |
| d2_1 | driver | 1.798 / -0.084 V, 0.934 / 2.519 V, 6.6-2.4+5.1 = 9.3 fJ | 1.774 / -0.045 V, 0.855 / 2.400 V, 7.1-2.4+4.7 = 9.4 fJ |
| u0 | cell | 1.785 / -0.144 V, 0.925 / 2.502 V, 4.7-0.9+2.2 = 5.9 fJ | 1.734 / -0.079 V, 0.854 / 2.381 V, 4.8-0.8+2.2 = 6.2 fJ |
| l0 | load | 1.782 / -0.134 V, 0.922 / 2.499 V, 6.5-1.5-1.8 = 3.2 fJ | 1.644 / -0.079 V, 0.815 / 2.276 V, 6.9-1.5-1.8 = 3.6 fJ |
| l1 | load | 1.797 / -0.159 V, 0.921 / 2.504 V, 6.1-1.4-1.8 = 2.9 fJ | **FAIL** 1.543 / -0.097 V, 0.766 / 2.115 V, 6.4-1.4-1.8 = 3.3 fJ |

## Gate oxide and device voltages (25 MHz bench, extracted netlist)

Rating of the 1.8 V devices: google/skywater-pdk, docs/rules/device-details/nfet_01v8_lvt/index.rst: "V_DS = 0 to 1.95V, V_GS = 0 to 1.95V, V_BS = +0.3 to -1.95V".
Each device's oxide is judged as the rating means it: Vgs and Vgd while the device conducts
(channel formed: gate above the lower of source/drain by more than the instance's own threshold,
ngspice's BSIM4 vth at that corner and moment, with its body effect), Vgb while it does not.
Magnitudes |Vg - Vx|; devices are the extracted netlist's, with their gate, drain and source nets.

| corner | Vgs on max | Vgd on max | Vgb off max | V_DS max | V_BS min / max |
|---|---|---|---|---|---|
| tt_025C_1v80 | 2.2080 V X17 (g phi2, d p, s BOOT) | 2.2080 V X17 (g phi2, d p, s BOOT) | 2.5445 V X15 (g BOOTB, d phi0, s OUTB) | 2.2316 V X11 (g phi2, d BOOTB, s a_281_222) | -1.8127 V / 0.5363 V |
| ss_100C_1v80 | 2.0824 V X17 (g phi2, d p, s BOOT) | 2.0824 V X5 (g phi2, d BOOT, s a_281_74) | 2.5121 V X15 (g BOOTB, d phi0, s OUTB) | 2.1439 V X11 (g phi2, d BOOTB, s a_281_222) | -1.8173 V / 0.4839 V |
| ss_100C_1v60 (reported only) | 1.7999 V X17 (g phi2, d p, s BOOT) | 1.7999 V X5 (g phi2, d BOOT, s a_281_74) | 1.8639 V X15 (g BOOTB, d phi0, s OUTB) | 1.8695 V X0 (g A, d phi3, s a_2165_74) | -1.3150 V / 0.4505 V |

Beyond the rating:

- tt_025C_1v80:
  - Vgs on 2.2080 V, 0.26 V over 1.95 V: X17 (g phi2, d p, s BOOT), pair gs, at 510 ns, gate +1.6844 V from its threshold (0.524 V)
  - Vgd on 2.2080 V, 0.26 V over 1.95 V: X17 (g phi2, d p, s BOOT), pair gd, at 510 ns, gate +1.6844 V from its threshold (0.524 V)
  - Vgb off 2.5445 V, 0.59 V over 1.95 V: X15 (g BOOTB, d phi0, s OUTB), pair gb, at 851.5 ns, gate -0.0017 V from its threshold (0.744 V)
  - V_DS +2.2316 V, 0.28 V beyond 1.95 V: X11 (g phi2, d BOOTB, s a_281_222), at 1140 ns
  - V_BS +0.5363 V, 0.24 V beyond +0.3 V: X18 (g B, d a_2165_74, s a_2093_74), pair bd, at 620 ns
- ss_100C_1v80:
  - Vgs on 2.0824 V, 0.13 V over 1.95 V: X17 (g phi2, d p, s BOOT), pair gs, at 510 ns, gate +1.5149 V from its threshold (0.568 V)
  - Vgd on 2.0824 V, 0.13 V over 1.95 V: X5 (g phi2, d BOOT, s a_281_74), pair gd, at 510 ns, gate +1.5152 V from its threshold (0.567 V)
  - Vgb off 2.5121 V, 0.56 V over 1.95 V: X15 (g BOOTB, d phi0, s OUTB), pair gb, at 212.7 ns, gate -0.0093 V from its threshold (0.712 V)
  - V_DS +2.1439 V, 0.19 V beyond 1.95 V: X11 (g phi2, d BOOTB, s a_281_222), at 1140 ns
  - V_BS +0.4839 V, 0.18 V beyond +0.3 V: X17 (g phi2, d p, s BOOT), pair bd, at 618.5 ns
- ss_100C_1v60:
  - V_BS +0.4505 V, 0.15 V beyond +0.3 V: X17 (g phi2, d p, s BOOT), pair bd, at 540 ns

Not rated as oxide figures, stated so that no stress is left out (sign-off corners):

- tt_025C_1v80: gate to source/drain of a device while off (its gate-overlap oxide) up to 2.7296 V, X11 (g phi2, d BOOTB, s a_281_222) pair gd; gate to bulk while conducting (the channel between them) up to 2.7373 V, X15 (g BOOTB, d phi0, s OUTB), its gate +0.1835 V from its threshold
- ss_100C_1v80: gate to source/drain of a device while off (its gate-overlap oxide) up to 2.7023 V, X9 (g phi2, d db1, s BOOTB) pair gs; gate to bulk while conducting (the channel between them) up to 2.7112 V, X15 (g BOOTB, d phi0, s OUTB), its gate +0.1880 V from its threshold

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
