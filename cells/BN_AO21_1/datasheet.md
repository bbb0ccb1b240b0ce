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
| tt_025C_1v80 | pass | 25 MHz | 1.7886 V | -0.1385 V | 2.4832-2.7404 V | 6.932+-0.963+8.883 = 14.853 fJ | 2.5305 V (X4, gb off) |
| ss_100C_1v80 | FAIL | none | 1.7308 V | -0.0864 V | 2.3537-2.7167 V | 7.157+-0.881+8.709 = 14.985 fJ | 2.5183 V (X11, gb off) |
| ss_100C_1v60 | FAIL | none | -0.1166 V | 0.9363 V | 0.1548-1.959 V | 6.863+-0.548+0.822 = 7.137 fJ | 1.9667 V (X4, gb off) |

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
| ss_100C_1v80 | function | fails from l0 | not run (fails below) | not run (fails below) | not run (fails below) | not run (fails below) |

Stages of the `function` bench at 25 MHz (OUT high min / low max mid phi0-plateau; bootstrap node of the side delivering '1': precharge when phi0 starts rising, peak on the plateau; energy per cycle phi0+phi2+phi3):

| stage | role | tt_025C_1v80: high / low, precharge / peak, energy | ss_100C_1v80: high / low, precharge / peak, energy |
|---|---|---|---|
| d0_0 | driver | 1.791 / -0.172 V, 0.959 / 2.545 V, 7.4-2.2+9.0 = 14.3 fJ | 1.776 / -0.128 V, 0.902 / 2.465 V, 8.0-2.2+8.6 = 14.4 fJ |
| d0_1 | driver | 1.797 / 0.025 V, 0.934 / 2.518 V, 6.2-2.2+8.8 = 12.8 fJ | 1.769 / 0.014 V, 0.855 / 2.400 V, 6.7-2.2+8.1 = 12.6 fJ |
| d1_0 | driver | 1.791 / -0.166 V, 0.959 / 2.545 V, 7.5-2.2+8.1 = 13.3 fJ | 1.776 / -0.123 V, 0.902 / 2.465 V, 8.0-2.2+7.7 = 13.5 fJ |
| d1_1 | driver | 1.797 / -0.013 V, 0.934 / 2.519 V, 6.4-2.2+7.9 = 12.1 fJ | 1.770 / -0.011 V, 0.855 / 2.399 V, 7.0-2.2+7.2 = 12.1 fJ |
| d2_0 | driver | 1.791 / -0.160 V, 0.959 / 2.545 V, 7.6-2.4+5.2 = 10.4 fJ | 1.776 / -0.114 V, 0.902 / 2.465 V, 8.1-2.4+5.0 = 10.7 fJ |
| d2_1 | driver | 1.796 / -0.049 V, 0.934 / 2.518 V, 6.3-2.4+5.0 = 8.9 fJ | 1.764 / -0.011 V, 0.855 / 2.397 V, 6.8-2.4+4.6 = 9.1 fJ |
| u0 | cell | 1.789 / -0.139 V, 0.943 / 2.483 V, 6.9-1.0+8.9 = 14.9 fJ | 1.731 / -0.086 V, 0.862 / 2.354 V, 7.2-0.9+8.7 = 15.0 fJ |
| l0 | load | 1.784 / -0.136 V, 0.914 / 2.490 V, 8.1-2.8+2.9 = 8.2 fJ | **FAIL** 1.619 / -0.081 V, 0.797 / 2.222 V, 8.7-2.8+2.5 = 8.4 fJ |
| l1 | load | 1.796 / -0.161 V, 0.917 / 2.497 V, 6.1-2.8+2.8 = 6.2 fJ | **FAIL** 1.402 / -0.101 V, 0.731 / 1.956 V, 6.7-2.7+2.2 = 6.1 fJ |

## Gate oxide and device voltages (25 MHz bench, extracted netlist)

Rating of the 1.8 V devices: google/skywater-pdk, docs/rules/device-details/nfet_01v8_lvt/index.rst: "V_DS = 0 to 1.95V, V_GS = 0 to 1.95V, V_BS = +0.3 to -1.95V".
Each device's oxide is judged as the rating means it: Vgs and Vgd while the device conducts
(channel formed: gate above the lower of source/drain by more than the instance's own threshold,
ngspice's BSIM4 vth at that corner and moment, with its body effect), Vgb while it does not.
Magnitudes |Vg - Vx|; devices are the extracted netlist's, with their gate, drain and source nets.

| corner | Vgs on max | Vgd on max | Vgb off max | V_DS max | V_BS min / max |
|---|---|---|---|---|---|
| tt_025C_1v80 | 2.1249 V X21 (g phi2, d a_2349_74, s BOOT) | 2.1249 V X14 (g phi2, d BOOT, s p) | 2.5305 V X4 (g BOOT, d OUT, s phi0) | 2.3074 V X9 (g phi2, d a_2349_222, s BOOTB) | -1.8150 V / 0.5064 V |
| ss_100C_1v80 | 2.0585 V X21 (g phi2, d a_2349_74, s BOOT) | 2.0585 V X14 (g phi2, d BOOT, s p) | 2.5183 V X11 (g BOOTB, d OUTB, s phi0) | 2.1995 V X9 (g phi2, d a_2349_222, s BOOTB) | -1.8158 V / 0.4683 V |
| ss_100C_1v60 (reported only) | 1.7572 V X21 (g phi2, d a_2349_74, s BOOT) | 1.7572 V X14 (g phi2, d BOOT, s p) | 1.9667 V X4 (g BOOT, d OUT, s phi0) | 1.8651 V X0 (g BOOT, d phi0, s OUT) | -1.3783 V / 0.3496 V |

Beyond the rating:

- tt_025C_1v80:
  - Vgs on 2.1249 V, 0.17 V over 1.95 V: X21 (g phi2, d a_2349_74, s BOOT), pair gs, at 710 ns, gate +1.5783 V from its threshold (0.547 V)
  - Vgd on 2.1249 V, 0.17 V over 1.95 V: X14 (g phi2, d BOOT, s p), pair gd, at 710 ns, gate +1.5781 V from its threshold (0.547 V)
  - Vgb off 2.5305 V, 0.58 V over 1.95 V: X4 (g BOOT, d OUT, s phi0), pair gb, at 1011.7 ns, gate -0.0113 V from its threshold (0.744 V)
  - V_DS -2.3074 V, 0.36 V beyond 1.95 V: X9 (g phi2, d a_2349_222, s BOOTB), at 980 ns
  - V_BS +0.5064 V, 0.21 V beyond +0.3 V: X14 (g phi2, d BOOT, s p), pair bs, at 699.9 ns
- ss_100C_1v80:
  - Vgs on 2.0585 V, 0.11 V over 1.95 V: X21 (g phi2, d a_2349_74, s BOOT), pair gs, at 710 ns, gate +1.4837 V from its threshold (0.575 V)
  - Vgd on 2.0585 V, 0.11 V over 1.95 V: X14 (g phi2, d BOOT, s p), pair gd, at 710 ns, gate +1.4835 V from its threshold (0.575 V)
  - Vgb off 2.5183 V, 0.57 V over 1.95 V: X11 (g BOOTB, d OUTB, s phi0), pair gb, at 892.3 ns, gate -0.0002 V from its threshold (0.712 V)
  - V_DS -2.1995 V, 0.25 V beyond 1.95 V: X9 (g phi2, d a_2349_222, s BOOTB), at 980 ns
  - V_BS +0.4683 V, 0.17 V beyond +0.3 V: X14 (g phi2, d BOOT, s p), pair bs, at 699.9 ns
- ss_100C_1v60:
  - Vgb off 1.9667 V, 0.02 V over 1.95 V: X4 (g BOOT, d OUT, s phi0), pair gb, at 617.7 ns, gate -0.0717 V from its threshold (0.663 V)
  - V_BS +0.3496 V, 0.05 V beyond +0.3 V: X14 (g phi2, d BOOT, s p), pair bs, at 940.06 ns

Not rated as oxide figures, stated so that no stress is left out (sign-off corners):

- tt_025C_1v80: gate to source/drain of a device while off (its gate-overlap oxide) up to 2.7404 V, X21 (g phi2, d a_2349_74, s BOOT) pair gs; gate to bulk while conducting (the channel between them) up to 2.7470 V, X4 (g BOOT, d OUT, s phi0), its gate +0.1954 V from its threshold
- ss_100C_1v80: gate to source/drain of a device while off (its gate-overlap oxide) up to 2.7167 V, X21 (g phi2, d a_2349_74, s BOOT) pair gs; gate to bulk while conducting (the channel between them) up to 2.7237 V, X4 (g BOOT, d OUT, s phi0), its gate +0.2045 V from its threshold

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
