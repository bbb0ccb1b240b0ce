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
| tt_025C_1v80 | pass | 25 MHz | 1.7738 V | -0.1016 V | 2.5025-2.7042 V | 15.463+-2.545+5.997 = 18.916 fJ | 2.5252 V (X0, gb off) |
| ss_100C_1v80 | FAIL | none | 1.6104 V | -0.0997 V | 2.3096-2.6462 V | 20.983+-2.428+5.431 = 23.986 fJ | 2.5127 V (X5, gb off) |
| ss_100C_1v60 | FAIL | none | 0.0376 V | 0.4912 V | 0.0996-1.135 V | 7.899+-1.184+-2.339 = 4.376 fJ | 1.6691 V (X4, gs on) |

Swing: OUT/OUTB reach the levels above; the bench passes a '1' at >= 0.9 VDD and a '0' at
<= 0.1 VDD, sampled mid phi0-high, against the Verilog model run in Icarus, at every stage of the
chain around the cell (next section); the cell's own figures are in this table.

## In a chain of extracted stages

Every input reaches the cell through two extracted BN_BUF_1 stages and its outputs drive two more
(bench `function`); every stage carries its design load (here 30 fF of wire per rail, besides the next stage's inputs) and is judged alike, so a level that sinks from stage
to stage fails the cell.
The build runs 25 MHz, the committed fmax and the step above it; "(search)" is the verdict of
`make search` (`make search` on b1b0605, 2026-12-17), where the build did not run that bench.

| corner | bench | 25 MHz | 35 MHz | 50 MHz | 70 MHz | 100 MHz |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | function | pass | fails from u0 | not run (fails below) | not run (fails below) | not run (fails below) |
| ss_100C_1v80 | function | fails from u0 | not run (fails below) | not run (fails below) | not run (fails below) | not run (fails below) |

Stages of the `function` bench at 25 MHz (OUT high min / low max mid phi0-plateau; bootstrap node of the side delivering '1': precharge when phi0 starts rising, peak on the plateau; energy per cycle phi0+phi2+phi3):

| stage | role | tt_025C_1v80: high / low, precharge / peak, energy | ss_100C_1v80: high / low, precharge / peak, energy |
|---|---|---|---|
| d0_0 | driver | 1.791 / -0.160 V, 0.959 / 2.545 V, 7.7-2.4+7.1 = 12.4 fJ | 1.776 / -0.114 V, 0.902 / 2.465 V, 8.2-2.4+6.8 = 12.6 fJ |
| d0_1 | driver | 1.789 / -0.115 V, 0.934 / 2.517 V, 7.4-2.5+6.9 = 11.9 fJ | 1.748 / -0.071 V, 0.855 / 2.394 V, 8.0-2.4+6.4 = 12.0 fJ |
| d1_0 | driver | 1.791 / -0.154 V, 0.959 / 2.545 V, 7.9-2.6+9.0 = 14.2 fJ | 1.776 / -0.107 V, 0.902 / 2.465 V, 8.4-2.6+8.5 = 14.3 fJ |
| d1_1 | driver | 1.796 / -0.124 V, 0.934 / 2.519 V, 6.8-2.6+8.7 = 12.9 fJ | 1.766 / -0.085 V, 0.855 / 2.398 V, 7.5-2.6+8.0 = 12.9 fJ |
| u0 | cell | 1.774 / -0.102 V, 0.924 / 2.502 V, 15.5-2.5+6.0 = 18.9 fJ | **FAIL** 1.610 / -0.100 V, 0.834 / 2.310 V, 21.0-2.4+5.4 = 24.0 fJ |
| l0 | load | 1.706 / -0.158 V, 0.853 / 2.373 V, 7.4-1.8+4.5 = 10.1 fJ | **FAIL** 1.133 / -0.106 V, 0.677 / 1.700 V, 8.7-1.7+3.5 = 10.5 fJ |
| l1 | load | 1.759 / -0.182 V, 0.860 / 2.393 V, 6.4-1.8+4.6 = 9.2 fJ | **FAIL** 0.393 / -0.124 V, 0.444 / 0.782 V, 7.7-1.5+2.5 = 8.7 fJ |

## Gate oxide and device voltages (25 MHz bench, extracted netlist)

Rating of the 1.8 V devices: google/skywater-pdk, docs/rules/device-details/nfet_01v8_lvt/index.rst: "V_DS = 0 to 1.95V, V_GS = 0 to 1.95V, V_BS = +0.3 to -1.95V".
Each device's oxide is judged as the rating means it: Vgs and Vgd while the device conducts
(channel formed: gate above the lower of source/drain by more than the instance's own threshold,
ngspice's BSIM4 vth at that corner and moment, with its body effect), Vgb while it does not.
Magnitudes |Vg - Vx|; devices are the extracted netlist's, with their gate, drain and source nets.

| corner | Vgs on max | Vgd on max | Vgb off max | V_DS max | V_BS min / max |
|---|---|---|---|---|---|
| tt_025C_1v80 | 1.9234 V X4 (g phi2, d a_1211_74, s BOOT) | 1.9234 V X10 (g phi2, d BOOT, s a_1030_74) | 2.5252 V X0 (g BOOTB, d OUTB, s phi0) | 2.3569 V X12 (g phi2, d a_1949_74, s BOOTB) | -1.8057 V / 0.4750 V |
| ss_100C_1v80 | 1.8879 V X4 (g phi2, d a_1211_74, s BOOT) | 1.8879 V X10 (g phi2, d BOOT, s a_1030_74) | 2.5127 V X5 (g BOOTB, d phi0, s OUTB) | 2.2867 V X12 (g phi2, d a_1949_74, s BOOTB) | -1.8064 V / 0.4426 V |
| ss_100C_1v60 (reported only) | 1.6691 V X4 (g phi2, d a_1211_74, s BOOT) | 1.6691 V X10 (g phi2, d BOOT, s a_1030_74) | 1.4403 V X12 (g phi2, d a_1949_74, s BOOTB) | 1.8812 V X9 (g A, d a_958_74, s phi3) | -1.0066 V / 0.4272 V |

Beyond the rating:

- tt_025C_1v80:
  - Vgb off 2.5252 V, 0.58 V over 1.95 V: X0 (g BOOTB, d OUTB, s phi0), pair gb, at 694.9 ns, gate -0.0058 V from its threshold (0.740 V)
  - V_DS -2.3569 V, 0.41 V beyond 1.95 V: X12 (g phi2, d a_1949_74, s BOOTB), at 1020 ns
  - V_BS +0.4750 V, 0.17 V beyond +0.3 V: X9 (g A, d a_958_74, s phi3), pair bd, at 220 ns
- ss_100C_1v80:
  - Vgb off 2.5127 V, 0.56 V over 1.95 V: X5 (g BOOTB, d phi0, s OUTB), pair gb, at 220.02 ns, gate -0.0006 V from its threshold (0.710 V)
  - V_DS -2.2867 V, 0.34 V beyond 1.95 V: X12 (g phi2, d a_1949_74, s BOOTB), at 1020 ns
  - V_BS +0.4426 V, 0.14 V beyond +0.3 V: X9 (g A, d a_958_74, s phi3), pair bd, at 820 ns
- ss_100C_1v60:
  - V_BS +0.4272 V, 0.13 V beyond +0.3 V: X9 (g A, d a_958_74, s phi3), pair bd, at 1020.02 ns

Not rated as oxide figures, stated so that no stress is left out (sign-off corners):

- tt_025C_1v80: gate to source/drain of a device while off (its gate-overlap oxide) up to 2.7042 V, X12 (g phi2, d a_1949_74, s BOOTB) pair gs; gate to bulk while conducting (the channel between them) up to 2.7087 V, X0 (g BOOTB, d OUTB, s phi0), its gate +0.1646 V from its threshold
- ss_100C_1v80: gate to source/drain of a device while off (its gate-overlap oxide) up to 2.6462 V, X12 (g phi2, d a_1949_74, s BOOTB) pair gs; gate to bulk while conducting (the channel between them) up to 2.6513 V, X0 (g BOOTB, d OUTB, s phi0), its gate +0.1419 V from its threshold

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
