# BN_BUF_1

BNCRL buffer/inverter stage: OUT = IN, OUTB = INB, latched on the cell's phi0

![layout](layout.png)

Size 11.04 x 2.72 um (24 unithd sites), area 30.03 um2.

Upper (nwell) half: the two pass devices (M1A/B, M6A/B: 1.36/1.0 fingers) in a p-substrate notch; the nwell stays as 0.84 um stubs at both cell edges (the sc_hd profile a neighbour sees) and a 0.84 um strip under VPWR (continuous along the row, tied to VPB by the row's taps); above the devices run the poly/li1 routing of BOOT, BOOTB, IN, INB and phi2 and the met1 power-clock bars.

## Pins

| pin | direction | phase | use |
|---|---|---|---|
| IN | input | phi3 | signal |
| INB | input | phi3 | signal |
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
| tt_025C_1v80 | pass | 25 MHz | 1.7842 V | -0.1634 V | 2.507-2.6411 V | 7.787+-2.537+8.765 = 14.016 fJ | 2.5109 V (X1, gb off) |
| ss_100C_1v80 | FAIL | none | 1.6713 V | -0.1196 V | 2.3073-2.5737 V | 8.771+-2.452+7.771 = 14.089 fJ | 2.4809 V (X1, gb off) |
| ss_100C_1v60 | FAIL | none | -0.0271 V | 0.3997 V | 0.1009-1.0964 V | 5.095+-1.041+-1.334 = 2.72 fJ | 1.6652 V (X0, gs on) |

Swing: OUT/OUTB reach the levels above; the bench passes a '1' at >= 0.9 VDD and a '0' at
<= 0.1 VDD, sampled mid phi0-high, against the Verilog model run in Icarus, at every stage of the
chain around the cell (next section); the cell's own figures are in this table.

## In a chain of extracted stages

Every input reaches the cell through two extracted BN_BUF_1 stages and its outputs drive two more
(bench `function`); every stage carries its design load (here 3 fF of wire per rail, besides the next stage's inputs) and is judged alike, so a level that sinks from stage
to stage fails the cell. The buffer also runs as a chain of 16 stages of itself (bench `chain`).
The build runs 25 MHz, the committed fmax and the step above it; "(search)" is the verdict of
`make search` (`make search` on b1b0605, 2026-12-17), where the build did not run that bench.

| corner | bench | 25 MHz | 35 MHz | 50 MHz | 70 MHz | 100 MHz |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | function | pass | fails from l0 | not run (fails below) | not run (fails below) | not run (fails below) |
| tt_025C_1v80 | chain | pass | not run (function bench fails) | not run (fails below) | not run (fails below) | not run (fails below) |
| ss_100C_1v80 | function | fails from l0 | not run (fails below) | not run (fails below) | not run (fails below) | not run (fails below) |
| ss_100C_1v80 | chain | fails from u1 | not run (fails below) | not run (fails below) | not run (fails below) | not run (fails below) |

Stages of the `function` bench at 25 MHz (OUT high min / low max mid phi0-plateau; bootstrap node of the side delivering '1': precharge when phi0 starts rising, peak on the plateau; energy per cycle phi0+phi2+phi3):

| stage | role | tt_025C_1v80: high / low, precharge / peak, energy | ss_100C_1v80: high / low, precharge / peak, energy |
|---|---|---|---|
| d0_0 | driver | 1.791 / -0.164 V, 0.959 / 2.545 V, 7.7-2.4+9.1 = 14.4 fJ | 1.776 / -0.121 V, 0.902 / 2.465 V, 8.2-2.4+8.6 = 14.5 fJ |
| d0_1 | driver | 1.786 / -0.164 V, 0.934 / 2.517 V, 7.7-2.5+8.9 = 14.0 fJ | 1.740 / -0.121 V, 0.855 / 2.391 V, 8.4-2.4+8.2 = 14.2 fJ |
| u0 | cell | 1.784 / -0.163 V, 0.927 / 2.507 V, 7.8-2.5+8.8 = 14.0 fJ | 1.671 / -0.120 V, 0.823 / 2.307 V, 8.8-2.5+7.8 = 14.1 fJ |
| l0 | load | 1.783 / -0.164 V, 0.924 / 2.503 V, 7.8-2.4+8.7 = 14.1 fJ | **FAIL** 1.517 / -0.118 V, 0.781 / 2.134 V, 9.1-2.3+7.3 = 14.0 fJ |
| l1 | load | 1.797 / -0.195 V, 0.922 / 2.505 V, 6.4-2.4+8.7 = 12.7 fJ | **FAIL** 1.252 / -0.143 V, 0.694 / 1.782 V, 7.4-2.1+6.4 = 11.6 fJ |

Stages of the `chain` bench at 25 MHz (OUT high min / low max mid phi0-plateau; bootstrap node of the side delivering '1': precharge when phi0 starts rising, peak on the plateau; energy per cycle phi0+phi2+phi3):

| stage | role | tt_025C_1v80: high / low, precharge / peak, energy | ss_100C_1v80: high / low, precharge / peak, energy |
|---|---|---|---|
| d0_0 | driver | 1.791 / -0.164 V, 0.959 / 2.545 V, 7.7-2.4+9.1 = 14.4 fJ | 1.776 / -0.121 V, 0.902 / 2.465 V, 8.2-2.4+8.6 = 14.5 fJ |
| d0_1 | driver | 1.786 / -0.164 V, 0.934 / 2.517 V, 7.7-2.5+8.9 = 14.0 fJ | 1.740 / -0.121 V, 0.855 / 2.391 V, 8.4-2.4+8.2 = 14.2 fJ |
| u0 | cell | 1.784 / -0.163 V, 0.927 / 2.507 V, 7.8-2.5+8.8 = 14.0 fJ | 1.671 / -0.119 V, 0.823 / 2.307 V, 8.8-2.5+7.8 = 14.1 fJ |
| u1 | cell | 1.783 / -0.163 V, 0.924 / 2.503 V, 7.8-2.4+8.7 = 14.1 fJ | **FAIL** 1.517 / -0.117 V, 0.781 / 2.134 V, 9.1-2.3+7.3 = 14.0 fJ |
| u2 | cell | 1.782 / -0.163 V, 0.922 / 2.500 V, 7.8-2.5+8.7 = 14.0 fJ | **FAIL** 1.158 / -0.108 V, 0.695 / 1.729 V, 9.4-2.2+6.4 = 13.7 fJ |
| u3 | cell | 1.782 / -0.163 V, 0.922 / 2.499 V, 7.7-2.5+8.7 = 13.9 fJ | **FAIL** 0.329 / -0.040 V, 0.464 / 0.773 V, 9.2-1.9+4.7 = 12.0 fJ |
| u4 | cell | 1.782 / -0.163 V, 0.921 / 2.499 V, 7.8-2.5+8.7 = 14.0 fJ | **FAIL** -0.162 / 1.790 V, -0.017 / 0.007 V, 9.1-1.4+0.3 = 8.0 fJ |
| u5 | cell | 1.782 / -0.163 V, 0.921 / 2.498 V, 7.8-2.4+8.7 = 14.1 fJ | **FAIL** -0.162 / 1.796 V, 0.000 / 0.032 V, 9.4-2.2+0.1 = 7.3 fJ |
| u6 | cell | 1.782 / -0.163 V, 0.921 / 2.498 V, 7.8-2.5+8.7 = 14.0 fJ | **FAIL** -0.157 / 1.796 V, 0.000 / 0.032 V, 9.9-2.1-0.0 = 7.8 fJ |
| u7 | cell | 1.782 / -0.163 V, 0.921 / 2.498 V, 7.7-2.5+8.7 = 13.9 fJ | **FAIL** -0.164 / 1.796 V, -0.000 / 0.011 V, 7.7-1.7-0.8 = 5.2 fJ |
| u8 | cell | 1.782 / -0.163 V, 0.921 / 2.498 V, 7.8-2.5+8.7 = 14.0 fJ | **FAIL** -0.165 / 1.797 V, -0.007 / 0.010 V, 6.8-1.4-2.2 = 3.2 fJ |
| u9 | cell | 1.782 / -0.163 V, 0.921 / 2.498 V, 7.8-2.4+8.7 = 14.1 fJ | **FAIL** -0.166 / 1.799 V, 0.001 / 0.035 V, 7.0-1.6-1.9 = 3.5 fJ |
| u10 | cell | 1.782 / -0.163 V, 0.921 / 2.498 V, 7.8-2.5+8.7 = 14.0 fJ | **FAIL** -0.176 / 1.799 V, 0.001 / 0.035 V, 7.8-1.6-1.8 = 4.4 fJ |
| u11 | cell | 1.782 / -0.163 V, 0.921 / 2.498 V, 7.7-2.5+8.7 = 13.9 fJ | **FAIL** -0.230 / 1.799 V, 0.001 / 0.033 V, 7.4-1.6-1.9 = 3.9 fJ |
| u12 | cell | 1.782 / -0.163 V, 0.921 / 2.498 V, 7.8-2.5+8.7 = 14.0 fJ | **FAIL** -0.242 / 1.799 V, 0.001 / 0.030 V, 6.9-1.6-1.9 = 3.4 fJ |
| u13 | cell | 1.782 / -0.163 V, 0.921 / 2.498 V, 7.8-2.4+8.7 = 14.1 fJ | **FAIL** 0.045 / 1.799 V, 0.001 / 0.034 V, 6.8-1.6-1.8 = 3.4 fJ |
| u14 | cell | 1.782 / -0.163 V, 0.921 / 2.498 V, 7.8-2.5+8.7 = 14.0 fJ | **FAIL** -0.229 / 1.799 V, 0.001 / 0.034 V, 7.4-1.5-1.9 = 4.0 fJ |
| u15 | cell | 1.782 / -0.163 V, 0.921 / 2.498 V, 7.7-2.5+8.7 = 13.9 fJ | **FAIL** -0.250 / 1.799 V, 0.001 / 0.029 V, 7.5-1.5-1.9 = 4.0 fJ |
| l0 | load | 1.782 / -0.164 V, 0.921 / 2.498 V, 7.8-2.5+8.7 = 14.0 fJ | **FAIL** -0.157 / 1.799 V, 0.000 / 0.030 V, 6.5-1.6-1.8 = 3.1 fJ |
| l1 | load | 1.796 / -0.195 V, 0.921 / 2.503 V, 6.4-2.4+8.6 = 12.7 fJ | **FAIL** -0.176 / 1.799 V, 0.001 / 0.029 V, 5.6-1.3-2.0 = 2.3 fJ |

![chain](chain.png)


## Gate oxide and device voltages (25 MHz bench, extracted netlist)

Rating of the 1.8 V devices: google/skywater-pdk, docs/rules/device-details/nfet_01v8_lvt/index.rst: "V_DS = 0 to 1.95V, V_GS = 0 to 1.95V, V_BS = +0.3 to -1.95V".
Each device's oxide is judged as the rating means it: Vgs and Vgd while the device conducts
(channel formed: gate above the lower of source/drain by more than the instance's own threshold,
ngspice's BSIM4 vth at that corner and moment, with its body effect), Vgb while it does not.
Magnitudes |Vg - Vx|; devices are the extracted netlist's, with their gate, drain and source nets.

| corner | Vgs on max | Vgd on max | Vgb off max | V_DS max | V_BS min / max |
|---|---|---|---|---|---|
| tt_025C_1v80 | 1.9041 V X0 (g phi2, d a_352_74, s BOOT) | 1.9041 V X4 (g phi2, d BOOT, s a_194_74) | 2.5109 V X1 (g BOOTB, d phi0, s OUTB) | 2.1074 V X11 (g BOOT, d OUT, s phi0) | -1.8014 V / 0.3460 V |
| ss_100C_1v80 | 1.9043 V X0 (g phi2, d a_352_74, s BOOT) | 1.9043 V X4 (g phi2, d BOOT, s a_194_74) | 2.4809 V X1 (g BOOTB, d phi0, s OUTB) | 2.0951 V X11 (g BOOT, d OUT, s phi0) | -1.7998 V / 0.3160 V |
| ss_100C_1v60 (reported only) | 1.6652 V X0 (g phi2, d a_352_74, s BOOT) | 1.6652 V X4 (g phi2, d BOOT, s a_194_74) | 1.4293 V X0 (g phi2, d a_352_74, s BOOT) | 1.7326 V X3 (g IN, d phi3, s a_352_74) | -0.8162 V / 0.1512 V |

Beyond the rating:

- tt_025C_1v80:
  - Vgb off 2.5109 V, 0.56 V over 1.95 V: X1 (g BOOTB, d phi0, s OUTB), pair gb, at 851.3 ns, gate -0.0238 V from its threshold (0.743 V)
  - V_DS -2.1074 V, 0.16 V beyond 1.95 V: X11 (g BOOT, d OUT, s phi0), at 540 ns
  - V_BS +0.3460 V, 0.05 V beyond +0.3 V: X11 (g BOOT, d OUT, s phi0), pair bd, at 550.3 ns
- ss_100C_1v80:
  - Vgb off 2.4809 V, 0.53 V over 1.95 V: X1 (g BOOTB, d phi0, s OUTB), pair gb, at 971.7 ns, gate -0.0168 V from its threshold (0.710 V)
  - V_DS -2.0951 V, 0.15 V beyond 1.95 V: X11 (g BOOT, d OUT, s phi0), at 540 ns
  - V_BS +0.3160 V, 0.02 V beyond +0.3 V: X11 (g BOOT, d OUT, s phi0), pair bd, at 550.14 ns
- ss_100C_1v60: none

Not rated as oxide figures, stated so that no stress is left out (sign-off corners):

- tt_025C_1v80: gate to source/drain of a device while off (its gate-overlap oxide) up to 2.6411 V, X0 (g phi2, d a_352_74, s BOOT) pair gs; gate to bulk while conducting (the channel between them) up to 2.6418 V, X6 (g BOOT, d phi0, s OUT), its gate +0.0996 V from its threshold
- ss_100C_1v80: gate to source/drain of a device while off (its gate-overlap oxide) up to 2.5737 V, X0 (g phi2, d a_352_74, s BOOT) pair gs; gate to bulk while conducting (the channel between them) up to 2.5745 V, X6 (g BOOT, d phi0, s OUT), its gate +0.0692 V from its threshold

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
| tt_025C_1v80 | 8, 12, 16 | 2, 5, 10 | 0.025-0.072 ns | 11.719 ns | 0.047 ns |
| ss_100C_1v80 | 10, 14, 20 | 2, 5, 10 | 0.038-0.111 ns | 13.672 ns | 0.055 ns |

ss_100C_1v60 has no Liberty: at 1.6 V the bootstrap node precharges to about 0.8 V
and would need ~98 % bootstrap gain to pass a full level; the cell does not operate there.
