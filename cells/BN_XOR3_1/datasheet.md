# BN_XOR3_1

BNCRL 3-input XOR stage (adder sum): OUT = A^B^C, OUTB = ~(A^B^C), latched on the cell's phi0

![layout](layout.png)

Size 13.8 x 2.72 um (30 unithd sites), area 37.54 um2.

Upper (nwell) half: the U strip of the control tree (y/q/s-side selectors and M7, 0.52 wide in the notch, gates shared with the L strip below); the two pass pairs (M6A/B for OUTB, M1A/B for OUT: 1.36/1.0) in the notch on both sides of the isolation pair; the input pads (one per input) above the U strip and the met1 bar segments.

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
| tt_025C_1v80 | pass | 25 MHz | 1.7858 V | -0.1576 V | 2.4971-2.6104 V | 2.498+-0.18+15.077 = 17.394 fJ | 2.5179 V (X4, gb off) |
| ss_100C_1v80 | FAIL | none | 1.6309 V | -0.1127 V | 2.2765-2.5284 V | 3.59+-0.165+14.514 = 17.939 fJ | 2.5016 V (X0, gb off) |
| ss_100C_1v60 | FAIL | none | 0.1082 V | 0.215 V | 0.1298-0.5274 V | 0.483+-0.159+2.255 = 2.579 fJ | 1.7515 V (X10, gd on) |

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
| d0_1 | driver | 1.798 / -0.163 V, 0.935 / 2.520 V, 6.1-2.2+8.7 = 12.6 fJ | 1.778 / -0.113 V, 0.855 / 2.403 V, 6.6-2.2+8.1 = 12.5 fJ |
| d1_0 | driver | 1.791 / -0.166 V, 0.959 / 2.545 V, 7.5-2.2+8.1 = 13.3 fJ | 1.776 / -0.123 V, 0.902 / 2.465 V, 8.0-2.2+7.7 = 13.5 fJ |
| d1_1 | driver | 1.798 / -0.176 V, 0.935 / 2.520 V, 6.1-2.2+7.8 = 11.7 fJ | 1.780 / -0.128 V, 0.855 / 2.404 V, 6.7-2.1+7.2 = 11.7 fJ |
| d2_0 | driver | 1.791 / -0.160 V, 0.959 / 2.545 V, 7.6-2.4+5.2 = 10.4 fJ | 1.776 / -0.114 V, 0.902 / 2.465 V, 8.1-2.4+5.0 = 10.7 fJ |
| d2_1 | driver | 1.798 / -0.170 V, 0.934 / 2.521 V, 6.0-2.4+5.0 = 8.6 fJ | 1.781 / -0.118 V, 0.855 / 2.404 V, 6.5-2.4+4.6 = 8.8 fJ |
| u0 | cell | 1.786 / -0.158 V, 0.854 / 2.497 V, 2.5-0.2+15.1 = 17.4 fJ | 1.631 / -0.113 V, 0.744 / 2.276 V, 3.6-0.2+14.5 = 17.9 fJ |
| l0 | load | 1.781 / -0.171 V, 0.916 / 2.494 V, 7.2-1.9+5.9 = 11.1 fJ | **FAIL** 1.361 / -0.126 V, 0.737 / 1.960 V, 8.3-1.8+4.7 = 11.2 fJ |
| l1 | load | 1.796 / -0.193 V, 0.919 / 2.500 V, 6.4-1.8+5.9 = 10.4 fJ | **FAIL** 0.847 / -0.139 V, 0.585 / 1.315 V, 7.4-1.6+4.0 = 9.8 fJ |

## Gate oxide and device voltages (25 MHz bench, extracted netlist)

Rating of the 1.8 V devices: google/skywater-pdk, docs/rules/device-details/nfet_01v8_lvt/index.rst: "V_DS = 0 to 1.95V, V_GS = 0 to 1.95V, V_BS = +0.3 to -1.95V".
Each device's oxide is judged as the rating means it: Vgs and Vgd while the device conducts
(channel formed: gate above the lower of source/drain by more than the instance's own threshold,
ngspice's BSIM4 vth at that corner and moment, with its body effect), Vgb while it does not.
Magnitudes |Vg - Vx|; devices are the extracted netlist's, with their gate, drain and source nets.

| corner | Vgs on max | Vgd on max | Vgb off max | V_DS max | V_BS min / max |
|---|---|---|---|---|---|
| tt_025C_1v80 | 1.9946 V X10 (g phi2, d BOOT, s a_933_74) | 1.9945 V X10 (g phi2, d BOOT, s a_933_74) | 2.5179 V X4 (g BOOTB, d phi0, s OUTB) | 2.0771 V X0 (g BOOT, d phi0, s OUT) | -1.8037 V / 0.3639 V |
| ss_100C_1v80 | 1.9931 V X10 (g phi2, d BOOT, s a_933_74) | 1.9931 V X10 (g phi2, d BOOT, s a_933_74) | 2.5016 V X0 (g BOOT, d phi0, s OUT) | 2.0600 V X0 (g BOOT, d phi0, s OUT) | -1.8033 V / 0.3306 V |
| ss_100C_1v60 (reported only) | 1.7514 V X10 (g phi2, d BOOT, s a_933_74) | 1.7515 V X10 (g phi2, d BOOT, s a_933_74) | 1.5044 V X5 (g AN, d phi3, s a_281_242) | 1.6001 V X5 (g AN, d phi3, s a_281_242) | -0.9419 V / 0.1935 V |

Beyond the rating:

- tt_025C_1v80:
  - Vgs on 1.9946 V, 0.04 V over 1.95 V: X10 (g phi2, d BOOT, s a_933_74), pair gs, at 550 ns, gate +1.4030 V from its threshold (0.592 V)
  - Vgd on 1.9945 V, 0.04 V over 1.95 V: X10 (g phi2, d BOOT, s a_933_74), pair gd, at 550 ns, gate +1.4030 V from its threshold (0.592 V)
  - Vgb off 2.5179 V, 0.57 V over 1.95 V: X4 (g BOOTB, d phi0, s OUTB), pair gb, at 177.9 ns, gate -0.0288 V from its threshold (0.744 V)
  - V_DS +2.0771 V, 0.13 V beyond 1.95 V: X0 (g BOOT, d phi0, s OUT), at 980 ns
  - V_BS +0.3639 V, 0.06 V beyond +0.3 V: X8 (g BOOT, d OUT, s phi0), pair bd, at 990.5 ns
- ss_100C_1v80:
  - Vgs on 1.9931 V, 0.04 V over 1.95 V: X10 (g phi2, d BOOT, s a_933_74), pair gs, at 270 ns, gate +1.4049 V from its threshold (0.588 V)
  - Vgd on 1.9931 V, 0.04 V over 1.95 V: X10 (g phi2, d BOOT, s a_933_74), pair gd, at 270 ns, gate +1.4049 V from its threshold (0.588 V)
  - Vgb off 2.5016 V, 0.55 V over 1.95 V: X0 (g BOOT, d phi0, s OUT), pair gb, at 820.02 ns, gate -0.0010 V from its threshold (0.710 V)
  - V_DS +2.0600 V, 0.11 V beyond 1.95 V: X0 (g BOOT, d phi0, s OUT), at 860 ns
  - V_BS +0.3306 V, 0.03 V beyond +0.3 V: X8 (g BOOT, d OUT, s phi0), pair bd, at 870.5 ns
- ss_100C_1v60: none

Not rated as oxide figures, stated so that no stress is left out (sign-off corners):

- tt_025C_1v80: gate to source/drain of a device while off (its gate-overlap oxide) up to 2.6104 V, X2 (g phi2, d BOOTB, s a_933_242) pair gd; gate to bulk while conducting (the channel between them) up to 2.6131 V, X4 (g BOOTB, d phi0, s OUTB), its gate +0.0652 V from its threshold
- ss_100C_1v80: gate to source/drain of a device while off (its gate-overlap oxide) up to 2.5284 V, X2 (g phi2, d BOOTB, s a_933_242) pair gd; gate to bulk while conducting (the channel between them) up to 2.5315 V, X4 (g BOOTB, d phi0, s OUTB), its gate +0.0170 V from its threshold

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
| tt_025C_1v80 | 8, 12, 16 | 2, 5, 10 | 0.025-0.077 ns | 11.531 ns | 0.000 ns |
| ss_100C_1v80 | 10, 14, 20 | 2, 5, 10 | 0.037-0.118 ns | 13.453 ns | 0.000 ns |

ss_100C_1v60 has no Liberty: at 1.6 V the bootstrap node precharges to about 0.8 V
and would need ~98 % bootstrap gain to pass a full level; the cell does not operate there.
