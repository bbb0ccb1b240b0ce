# BN_MAJ3_1

BNCRL 3-input majority stage (the full adder's carry): OUT = AB+BC+CA, OUTB = ~OUT, latched on the cell's phi0

![layout](layout.png)

Size 14.72 x 2.72 um (32 unithd sites), area 40.04 um2.

Upper (nwell) half: a second device row in the p-substrate notch above the lower-half row, on ten shared gate lines: the two phi3 precharge networks (A/B/C for p, AN/BN/CN for q) over the two VGND discharge networks on the same inputs; to their right in the notch the M1 pass pair (1.36/1.0 fingers), the phi2 pair (M7 in the notch row over M2) and the M6 pass pair, so that BOOT and BOOTB each reach their own fingers directly; the nwell stays as 0.84 um stubs at both cell edges and a 0.84 um strip under VPWR; above the rows the A/AN poly bridges just above the notch row, the B/BN poly bridges along the top over the C/CN pads, six input pads with met1 pins, the BOOT/BOOTB/phi2 pads, and on li1 along the top phi3 (over the control rows) and phi2 (over the M6 pair to its bar).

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
| tt_025C_1v80 | pass | 25 MHz | 1.7887 V | -0.1529 V | 2.5123-2.6865 V | 3.393+-0.227+15.137 = 18.303 fJ | 2.5332 V (X12, gb off) |
| ss_100C_1v80 | FAIL | none | 1.6651 V | -0.1117 V | 2.3098-2.6357 V | 4.257+-0.207+14.504 = 18.554 fJ | 2.5052 V (X17, gb off) |
| ss_100C_1v60 | FAIL | none | 0.06 V | 0.5947 V | 0.1232-1.1146 V | 1.473+-0.191+2.443 = 3.725 fJ | 1.7445 V (X25, gs on) |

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
| d0_1 | driver | 1.798 / -0.110 V, 0.935 / 2.518 V, 6.1-2.2+8.7 = 12.7 fJ | 1.774 / -0.069 V, 0.855 / 2.401 V, 6.7-2.2+8.0 = 12.6 fJ |
| d1_0 | driver | 1.791 / -0.165 V, 0.959 / 2.545 V, 7.5-2.2+8.1 = 13.3 fJ | 1.776 / -0.122 V, 0.902 / 2.465 V, 8.0-2.2+7.7 = 13.5 fJ |
| d1_1 | driver | 1.798 / -0.111 V, 0.934 / 2.519 V, 6.1-2.2+7.8 = 11.7 fJ | 1.775 / -0.082 V, 0.855 / 2.401 V, 6.8-2.2+7.2 = 11.8 fJ |
| d2_0 | driver | 1.791 / -0.160 V, 0.959 / 2.545 V, 7.6-2.4+5.2 = 10.4 fJ | 1.776 / -0.114 V, 0.902 / 2.465 V, 8.1-2.4+5.0 = 10.7 fJ |
| d2_1 | driver | 1.798 / -0.116 V, 0.934 / 2.520 V, 6.0-2.4+5.0 = 8.7 fJ | 1.779 / -0.070 V, 0.855 / 2.403 V, 6.5-2.4+4.6 = 8.8 fJ |
| u0 | cell | 1.789 / -0.153 V, 0.884 / 2.512 V, 3.4-0.2+15.1 = 18.3 fJ | 1.665 / -0.112 V, 0.776 / 2.310 V, 4.3-0.2+14.5 = 18.6 fJ |
| l0 | load | 1.783 / -0.164 V, 0.923 / 2.503 V, 7.9-2.6+6.9 = 12.2 fJ | **FAIL** 1.451 / -0.119 V, 0.764 / 2.060 V, 8.9-2.5+5.8 = 12.2 fJ |
| l1 | load | 1.797 / -0.195 V, 0.922 / 2.505 V, 6.3-2.5+6.8 = 10.6 fJ | **FAIL** 1.093 / -0.143 V, 0.653 / 1.599 V, 6.9-2.3+5.0 = 9.6 fJ |

## Gate oxide and device voltages (25 MHz bench, extracted netlist)

Rating of the 1.8 V devices: google/skywater-pdk, docs/rules/device-details/nfet_01v8_lvt/index.rst: "V_DS = 0 to 1.95V, V_GS = 0 to 1.95V, V_BS = +0.3 to -1.95V".
Each device's oxide is judged as the rating means it: Vgs and Vgd while the device conducts
(channel formed: gate above the lower of source/drain by more than the instance's own threshold,
ngspice's BSIM4 vth at that corner and moment, with its body effect), Vgb while it does not.
Magnitudes |Vg - Vx|; devices are the extracted netlist's, with their gate, drain and source nets.

| corner | Vgs on max | Vgd on max | Vgb off max | V_DS max | V_BS min / max |
|---|---|---|---|---|---|
| tt_025C_1v80 | 1.9845 V X25 (g phi2, d p, s BOOT) | 1.9845 V X25 (g phi2, d p, s BOOT) | 2.5332 V X12 (g BOOTB, d OUTB, s phi0) | 2.0860 V X11 (g BOOT, d OUT, s phi0) | -1.8087 V / 0.3681 V |
| ss_100C_1v80 | 1.9845 V X25 (g phi2, d p, s BOOT) | 1.9845 V X25 (g phi2, d p, s BOOT) | 2.5052 V X17 (g BOOT, d phi0, s OUT) | 2.0680 V X11 (g BOOT, d OUT, s phi0) | -1.8092 V / 0.3364 V |
| ss_100C_1v60 (reported only) | 1.7445 V X25 (g phi2, d p, s BOOT) | 1.7445 V X25 (g phi2, d p, s BOOT) | 1.4934 V X23 (g AN, d phi3, s a_1045_242) | 1.8150 V X8 (g A, d a_367_242, s phi3) | -1.0462 V / 0.3123 V |

Beyond the rating:

- tt_025C_1v80:
  - Vgs on 1.9845 V, 0.03 V over 1.95 V: X25 (g phi2, d p, s BOOT), pair gs, at 710 ns, gate +1.3901 V from its threshold (0.594 V)
  - Vgd on 1.9845 V, 0.03 V over 1.95 V: X25 (g phi2, d p, s BOOT), pair gd, at 710 ns, gate +1.3901 V from its threshold (0.594 V)
  - Vgb off 2.5332 V, 0.58 V over 1.95 V: X12 (g BOOTB, d OUTB, s phi0), pair gb, at 460 ns, gate -0.0192 V from its threshold (0.745 V)
  - V_DS -2.0860 V, 0.14 V beyond 1.95 V: X11 (g BOOT, d OUT, s phi0), at 100 ns
  - V_BS +0.3681 V, 0.07 V beyond +0.3 V: X11 (g BOOT, d OUT, s phi0), pair bd, at 110.5 ns
- ss_100C_1v80:
  - Vgs on 1.9845 V, 0.03 V over 1.95 V: X25 (g phi2, d p, s BOOT), pair gs, at 710 ns, gate +1.3933 V from its threshold (0.591 V)
  - Vgd on 1.9845 V, 0.03 V over 1.95 V: X25 (g phi2, d p, s BOOT), pair gd, at 710 ns, gate +1.3933 V from its threshold (0.591 V)
  - Vgb off 2.5052 V, 0.56 V over 1.95 V: X17 (g BOOT, d phi0, s OUT), pair gb, at 260.02 ns, gate -0.0005 V from its threshold (0.711 V)
  - V_DS -2.0680 V, 0.12 V beyond 1.95 V: X11 (g BOOT, d OUT, s phi0), at 860 ns
  - V_BS +0.3364 V, 0.04 V beyond +0.3 V: X11 (g BOOT, d OUT, s phi0), pair bd, at 870.5 ns
- ss_100C_1v60:
  - V_BS +0.3123 V, 0.01 V beyond +0.3 V: X9 (g A, d a_367_74, s VGND), pair bd, at 826.9 ns

Not rated as oxide figures, stated so that no stress is left out (sign-off corners):

- tt_025C_1v80: gate to source/drain of a device while off (its gate-overlap oxide) up to 2.6865 V, X14 (g phi2, d BOOTB, s q) pair gd; gate to bulk while conducting (the channel between them) up to 2.6946 V, X12 (g BOOTB, d OUTB, s phi0), its gate +0.1409 V from its threshold
- ss_100C_1v80: gate to source/drain of a device while off (its gate-overlap oxide) up to 2.6357 V, X14 (g phi2, d BOOTB, s q) pair gd; gate to bulk while conducting (the channel between them) up to 2.6444 V, X12 (g BOOTB, d OUTB, s phi0), its gate +0.1230 V from its threshold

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
| tt_025C_1v80 | 8, 12, 16 | 2, 5, 10 | 0.024-0.072 ns | 11.625 ns | 0.000 ns |
| ss_100C_1v80 | 10, 14, 20 | 2, 5, 10 | 0.036-0.109 ns | 13.562 ns | 0.000 ns |

ss_100C_1v60 has no Liberty: at 1.6 V the bootstrap node precharges to about 0.8 V
and would need ~98 % bootstrap gain to pass a full level; the cell does not operate there.
