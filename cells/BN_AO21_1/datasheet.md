# BN_AO21_1

BNCRL AND-OR stage: OUT = (A&B)|C, OUTB = ~((A&B)|C), latched on the cell's phi0

![layout](layout.png)

Size 15.64 x 2.72 um (34 unithd sites), area 42.54 um2.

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
| tt_025C_1v80 | pass | 25 MHz | 1.7888 V | -0.1381 V | 2.4854-2.741 V | 6.937+-0.909+8.834 = 14.862 fJ | 2.5314 V (X21, gb off) |
| ss_100C_1v80 | FAIL | none | 1.7344 V | -0.086 V | 2.3576-2.7173 V | 7.159+-0.829+8.662 = 14.992 fJ | 2.5196 V (X3, gb off) |
| ss_100C_1v60 | FAIL | none | -0.116 V | 0.9275 V | 0.157-1.9636 V | 6.886+-0.509+0.792 = 7.168 fJ | 1.9715 V (X21, gb off) |

Swing: OUT/OUTB reach the levels above; the bench passes a '1' at >= 0.9 VDD and a '0' at
<= 0.1 VDD, sampled mid phi0-high, against the Verilog model run in Icarus, at every stage of the
chain around the cell (next section); the cell's own figures are in this table.

## In a chain of extracted stages

Every input reaches the cell through two extracted BN_BUF_1 stages and its outputs drive two more
(bench `function`); every stage carries its design load (here 3 fF of wire per rail, besides the next stage's inputs) and is judged alike, so a level that sinks from stage
to stage fails the cell.

| corner | bench | 25 MHz | 35 MHz | 50 MHz | 70 MHz | 100 MHz |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | function | pass | fails from l0 | not run (fails below) | not run (fails below) | not run (fails below) |
| ss_100C_1v80 | function | fails from l1 | not run (fails below) | not run (fails below) | not run (fails below) | not run (fails below) |

Stages of the `function` bench at 25 MHz (OUT high min / low max mid phi0-plateau; bootstrap node of the side delivering '1': precharge when phi0 starts rising, peak on the plateau; energy per cycle phi0+phi2+phi3):

| stage | role | tt_025C_1v80: high / low, precharge / peak, energy | ss_100C_1v80: high / low, precharge / peak, energy |
|---|---|---|---|
| d0_0 | driver | 1.791 / -0.172 V, 0.959 / 2.545 V, 7.5-2.2+9.0 = 14.3 fJ | 1.776 / -0.128 V, 0.902 / 2.465 V, 8.0-2.2+8.5 = 14.4 fJ |
| d0_1 | driver | 1.797 / 0.025 V, 0.935 / 2.519 V, 6.3-2.2+8.7 = 12.7 fJ | 1.770 / 0.014 V, 0.856 / 2.401 V, 6.8-2.2+8.0 = 12.6 fJ |
| d1_0 | driver | 1.791 / -0.166 V, 0.959 / 2.545 V, 7.5-2.2+8.0 = 13.3 fJ | 1.776 / -0.122 V, 0.902 / 2.465 V, 8.0-2.2+7.6 = 13.5 fJ |
| d1_1 | driver | 1.797 / -0.013 V, 0.934 / 2.519 V, 6.5-2.2+7.8 = 12.1 fJ | 1.770 / -0.011 V, 0.855 / 2.400 V, 7.0-2.2+7.2 = 12.0 fJ |
| d2_0 | driver | 1.791 / -0.160 V, 0.959 / 2.545 V, 7.7-2.4+5.1 = 10.4 fJ | 1.776 / -0.114 V, 0.902 / 2.465 V, 8.1-2.4+4.9 = 10.7 fJ |
| d2_1 | driver | 1.796 / -0.049 V, 0.935 / 2.518 V, 6.4-2.4+5.0 = 8.9 fJ | 1.764 / -0.011 V, 0.856 / 2.398 V, 6.9-2.4+4.6 = 9.1 fJ |
| u0 | cell | 1.789 / -0.138 V, 0.943 / 2.485 V, 6.9-0.9+8.8 = 14.9 fJ | 1.734 / -0.086 V, 0.862 / 2.358 V, 7.2-0.8+8.7 = 15.0 fJ |
| l0 | load | 1.784 / -0.136 V, 0.915 / 2.492 V, 8.2-2.8+2.8 = 8.2 fJ | 1.628 / -0.081 V, 0.799 / 2.233 V, 8.7-2.8+2.4 = 8.3 fJ |
| l1 | load | 1.796 / -0.161 V, 0.918 / 2.499 V, 6.2-2.8+2.8 = 6.2 fJ | **FAIL** 1.425 / -0.100 V, 0.736 / 1.982 V, 6.7-2.7+2.1 = 6.1 fJ |

## Gate oxide and device voltages (25 MHz bench, extracted netlist)

Rating of the 1.8 V devices: google/skywater-pdk, docs/rules/device-details/nfet_01v8_lvt/index.rst: "V_DS = 0 to 1.95V, V_GS = 0 to 1.95V, V_BS = +0.3 to -1.95V".
Each device's oxide is judged as the rating means it: Vgs and Vgd while the device conducts
(channel formed: gate above the lower of source/drain by more than the instance's own threshold,
ngspice's BSIM4 vth at that corner and moment, with its body effect), Vgb while it does not.
Magnitudes |Vg - Vx|; devices are the extracted netlist's, with their gate, drain and source nets.

| corner | Vgs on max | Vgd on max | Vgb off max | V_DS max | V_BS min / max |
|---|---|---|---|---|---|
| tt_025C_1v80 | 2.1249 V X13 (g phi2, d a_2257_74, s BOOT) | 2.1249 V X6 (g phi2, d BOOT, s p) | 2.5314 V X21 (g BOOT, d OUT, s phi0) | 2.3088 V X9 (g phi2, d a_2257_222, s BOOTB) | -1.8150 V / 0.5063 V |
| ss_100C_1v80 | 2.0585 V X13 (g phi2, d a_2257_74, s BOOT) | 2.0586 V X6 (g phi2, d BOOT, s p) | 2.5196 V X3 (g BOOTB, d OUTB, s phi0) | 2.2011 V X9 (g phi2, d a_2257_222, s BOOTB) | -1.8158 V / 0.4683 V |
| ss_100C_1v60 (reported only) | 1.7575 V X13 (g phi2, d a_2257_74, s BOOT) | 1.7576 V X6 (g phi2, d BOOT, s p) | 1.9715 V X21 (g BOOT, d OUT, s phi0) | 1.8642 V X16 (g BOOT, d phi0, s OUT) | -1.3825 V / 0.3495 V |

Beyond the rating:

- tt_025C_1v80:
  - Vgs on 2.1249 V, 0.17 V over 1.95 V: X13 (g phi2, d a_2257_74, s BOOT), pair gs, at 710 ns, gate +1.5783 V from its threshold (0.547 V)
  - Vgd on 2.1249 V, 0.17 V over 1.95 V: X6 (g phi2, d BOOT, s p), pair gd, at 710 ns, gate +1.5780 V from its threshold (0.547 V)
  - Vgb off 2.5314 V, 0.58 V over 1.95 V: X21 (g BOOT, d OUT, s phi0), pair gb, at 1011.7 ns, gate -0.0106 V from its threshold (0.744 V)
  - V_DS -2.3088 V, 0.36 V beyond 1.95 V: X9 (g phi2, d a_2257_222, s BOOTB), at 980 ns
  - V_BS +0.5063 V, 0.21 V beyond +0.3 V: X6 (g phi2, d BOOT, s p), pair bs, at 699.9 ns
- ss_100C_1v80:
  - Vgs on 2.0585 V, 0.11 V over 1.95 V: X13 (g phi2, d a_2257_74, s BOOT), pair gs, at 710 ns, gate +1.4837 V from its threshold (0.575 V)
  - Vgd on 2.0586 V, 0.11 V over 1.95 V: X6 (g phi2, d BOOT, s p), pair gd, at 710 ns, gate +1.4835 V from its threshold (0.575 V)
  - Vgb off 2.5196 V, 0.57 V over 1.95 V: X3 (g BOOTB, d OUTB, s phi0), pair gb, at 893.1 ns, gate -0.0004 V from its threshold (0.712 V)
  - V_DS -2.2011 V, 0.25 V beyond 1.95 V: X9 (g phi2, d a_2257_222, s BOOTB), at 980 ns
  - V_BS +0.4683 V, 0.17 V beyond +0.3 V: X6 (g phi2, d BOOT, s p), pair bs, at 699.9 ns
- ss_100C_1v60:
  - Vgb off 1.9715 V, 0.02 V over 1.95 V: X21 (g BOOT, d OUT, s phi0), pair gb, at 617.7 ns, gate -0.0715 V from its threshold (0.664 V)
  - V_BS +0.3495 V, 0.05 V beyond +0.3 V: X6 (g phi2, d BOOT, s p), pair bs, at 940.06 ns

Not rated as oxide figures, stated so that no stress is left out (sign-off corners):

- tt_025C_1v80: gate to source/drain of a device while off (its gate-overlap oxide) up to 2.7410 V, X13 (g phi2, d a_2257_74, s BOOT) pair gs; gate to bulk while conducting (the channel between them) up to 2.7476 V, X21 (g BOOT, d OUT, s phi0), its gate +0.1960 V from its threshold
- ss_100C_1v80: gate to source/drain of a device while off (its gate-overlap oxide) up to 2.7173 V, X13 (g phi2, d a_2257_74, s BOOT) pair gs; gate to bulk while conducting (the channel between them) up to 2.7244 V, X21 (g BOOT, d OUT, s phi0), its gate +0.2049 V from its threshold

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
| tt_025C_1v80 | 8, 12, 16 | 2, 5, 10 | 0.022-0.062 ns | 11.625 ns | 0.188 ns |
| ss_100C_1v80 | 10, 14, 20 | 2, 5, 10 | 0.033-0.091 ns | 13.562 ns | 0.219 ns |

ss_100C_1v60 has no Liberty: at 1.6 V the bootstrap node precharges to about 0.8 V
and would need ~98 % bootstrap gain to pass a full level; the cell does not operate there.
