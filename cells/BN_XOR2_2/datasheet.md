# BN_XOR2_2

BNCRL 2-input XOR stage with 2x drive: OUT = A^B, OUTB = ~(A^B), latched on the cell's phi0; sized for 30 fF of wire plus one BN_BUF_1 input on each output (BN_XOR2_1: 3 fF)

![layout](layout.png)

Size 14.72 x 2.72 um (32 unithd sites), area 40.04 um2.

Upper (nwell) half: the four pass fingers (M1A/B, M6A/B: 1.36/1.0, as BN_XOR2_1) in the p-substrate notch at the two cell ends; the A-, AN- and BN-gated selectors (0.94) rise from the lower-half strip into the notch, under the AN bridge and the phi2 pads; above the control strips, as BN_XOR2_1: the four input poly bridges nested one above the other (B, AN, A, BN), the B and AN li1 drops in the middle gap, the A and BN pads on their right legs with met1 pins on the fourth track, the phi2 pads, the BOOT/BOOTB risers, the x strap on met1 on the fourth track, the y strap on the phi3 track beside a phi3 bar segment, and the met1 phi0/phi2 bars.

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

## Measured on the Magic-extracted netlist (R and C), 24 pseudo-random cycles

| corner | 25 MHz | max frequency | OUT high (min) | OUT low (max) | bootstrap peak | energy/cycle phi0+phi2+phi3 | gate-oxide max (Vgs on, Vgd on, Vgb off) |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | pass | 70 MHz | 1.7999 V | 0.0714 V | 2.5627-2.721 V | 2.262+-0.612+14.65 = 16.3 fJ | 1.8664 V (X8, gd on) |
| ss_100C_1v80 | pass | 50 MHz | 1.7998 V | 0.062 V | 2.4918-2.6969 V | 2.564+-0.583+14.584 = 16.564 fJ | 2.5073 V (X4, gb off) |
| ss_100C_1v60 | FAIL | none | 1.2558 V | 0.0538 V | 1.826-2.2873 V | 2.991+-0.439+10.015 = 12.568 fJ | 2.2887 V (X4, gb off) |

Swing: OUT/OUTB reach the levels above; the bench passes a '1' at >= 0.9 VDD and a '0' at
<= 0.1 VDD, sampled mid phi0-high, against the Verilog model run in Icarus.

## Gate oxide and device voltages (25 MHz bench, extracted netlist)

Rating of the 1.8 V devices: google/skywater-pdk, docs/rules/device-details/nfet_01v8_lvt/index.rst: "V_DS = 0 to 1.95V, V_GS = 0 to 1.95V, V_BS = +0.3 to -1.95V".
Each device's oxide is judged as the rating means it: Vgs and Vgd while the device conducts
(channel formed: gate above the lower of source/drain by more than the instance's own threshold,
ngspice's BSIM4 vth at that corner and moment, with its body effect), Vgb while it does not.
Magnitudes |Vg - Vx|; devices are the extracted netlist's, with their gate, drain and source nets.

| corner | Vgs on max | Vgd on max | Vgb off max | V_DS max | V_BS min / max |
|---|---|---|---|---|---|
| tt_025C_1v80 | 1.8663 V X8 (g phi2, d BOOTB, s a_1582_74) | 1.8664 V X8 (g phi2, d BOOTB, s a_1582_74) | 1.8106 V X6 (g phi2, d a_897_74, s BOOT) | 2.0212 V X1 (g BOOT, d OUT, s phi0) | -1.8067 V / 0.3207 V |
| ss_100C_1v80 | 1.8679 V X8 (g phi2, d BOOTB, s a_1582_74) | 1.8682 V X8 (g phi2, d BOOTB, s a_1582_74) | 2.5073 V X4 (g BOOT, d phi0, s OUT) | 1.9894 V X1 (g BOOT, d OUT, s phi0) | -1.8070 V / 0.2992 V |
| ss_100C_1v60 (reported only) | 1.6620 V X8 (g phi2, d BOOTB, s a_1582_74) | 1.6623 V X8 (g phi2, d BOOTB, s a_1582_74) | 2.2887 V X4 (g BOOT, d phi0, s OUT) | 1.7934 V X1 (g BOOT, d OUT, s phi0) | -1.6050 V / 0.2840 V |

Beyond the rating:

- tt_025C_1v80:
  - V_DS -2.0212 V, 0.07 V beyond 1.95 V: X1 (g BOOT, d OUT, s phi0), at 290.3 ns
  - V_BS +0.3207 V, 0.02 V beyond +0.3 V: X2 (g AN, d a_1167_74, s phi3), pair bd, at 630.06 ns
  - (not a rated figure) no device's Vgb off exceeds the rating, but a conducting device's gate stands 2.7220 V over the bulk (Vgb on): X4 (g BOOT, d phi0, s OUT), gate +0.1766 V above its threshold
- ss_100C_1v80:
  - Vgb off 2.5073 V, 0.56 V over 1.95 V: X4 (g BOOT, d phi0, s OUT), pair gb, at 211.9 ns, gate -0.0045 V from its threshold (0.711 V)
  - V_DS -1.9894 V, 0.04 V beyond 1.95 V: X1 (g BOOT, d OUT, s phi0), at 290.14 ns
- ss_100C_1v60:
  - Vgb off 2.2887 V, 0.34 V over 1.95 V: X4 (g BOOT, d phi0, s OUT), pair gb, at 852.3 ns, gate -0.0017 V from its threshold (0.690 V)

Not rated as oxide figures, stated so that no stress is left out (sign-off corners):

- tt_025C_1v80: gate to source/drain of a device while off (its gate-overlap oxide) up to 2.7210 V, X6 (g phi2, d a_897_74, s BOOT) pair gs; gate to bulk while conducting (the channel between them) up to 2.7220 V, X4 (g BOOT, d phi0, s OUT), its gate +0.1766 V from its threshold
- ss_100C_1v80: gate to source/drain of a device while off (its gate-overlap oxide) up to 2.6969 V, X6 (g phi2, d a_897_74, s BOOT) pair gs; gate to bulk while conducting (the channel between them) up to 2.6981 V, X4 (g BOOT, d phi0, s OUT), its gate +0.1854 V from its threshold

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
| tt_025C_1v80 | 8, 12, 16 | 2, 5, 10 | 0.023-0.068 ns | 11.625 ns | 0.188 ns |
| ss_100C_1v80 | 10, 14, 20 | 2, 5, 10 | 0.034-0.102 ns | 13.562 ns | 0.219 ns |

ss_100C_1v60 has no Liberty: at 1.6 V the bootstrap node precharges to about 0.8 V
and would need ~98 % bootstrap gain to pass a full level; the cell does not operate there.
