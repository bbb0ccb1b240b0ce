# BN_XOR2_1

BNCRL 2-input XOR stage: OUT = A^B, OUTB = ~(A^B), latched on the cell's phi0

![layout](layout.png)

Size 14.72 x 2.72 um (32 unithd sites), area 40.04 um2.

Upper (nwell) half: the four pass fingers (M1A/B, M6A/B: 1.36/1.0) in the p-substrate notch at the two cell ends as in BN_AND2_1; between them, above the two mirrored control strips, the four input poly bridges nested one above the other (B, AN, A, BN), the B and AN li1 drops in the middle gap, the A and BN pads on their right legs with met1 pins on the fourth track, the phi2 pads, the BOOT/BOOTB risers, the x strap on met1 on the fourth track, the y strap on the phi3 track beside a phi3 bar segment, and the met1 phi0/phi2 bars.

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
| tt_025C_1v80 | pass | 50 MHz | 1.7998 V | 0.0717 V | 2.5492-2.7069 V | 2.213+-0.619+13.734 = 15.328 fJ | 1.8618 V (X10, gd on) |
| ss_100C_1v80 | pass | 35 MHz | 1.7995 V | 0.0623 V | 2.4712-2.6744 V | 2.562+-0.594+13.484 = 15.452 fJ | 2.4867 V (X2, gb off) |
| ss_100C_1v60 | FAIL | none | 1.2047 V | 0.054 V | 1.7662-2.2604 V | 3.128+-0.442+9.081 = 11.767 fJ | 2.2612 V (X2, gb off) |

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
| tt_025C_1v80 | 1.8616 V X10 (g phi2, d BOOTB, s a_1582_74) | 1.8618 V X10 (g phi2, d BOOTB, s a_1582_74) | 1.8084 V X10 (g phi2, d BOOTB, s a_1582_74) | 2.0199 V X1 (g BOOT, d OUT, s phi0) | -1.8037 V / 0.3709 V |
| ss_100C_1v80 | 1.8626 V X10 (g phi2, d BOOTB, s a_1582_74) | 1.8629 V X10 (g phi2, d BOOTB, s a_1582_74) | 2.4867 V X2 (g BOOT, d phi0, s OUT) | 1.9888 V X1 (g BOOT, d OUT, s phi0) | -1.8039 V / 0.3476 V |
| ss_100C_1v60 (reported only) | 1.6567 V X10 (g phi2, d BOOTB, s a_1582_74) | 1.6569 V X10 (g phi2, d BOOTB, s a_1582_74) | 2.2612 V X2 (g BOOT, d phi0, s OUT) | 1.7926 V X1 (g BOOT, d OUT, s phi0) | -1.6025 V / 0.3338 V |

Beyond the rating:

- tt_025C_1v80:
  - V_DS -2.0199 V, 0.07 V beyond 1.95 V: X1 (g BOOT, d OUT, s phi0), at 890.14 ns
  - V_BS +0.3709 V, 0.07 V beyond +0.3 V: X0 (g AN, d a_1155_74, s phi3), pair bd, at 150.02 ns
  - (not a rated figure) no device's Vgb off exceeds the rating, but a conducting device's gate stands 2.7075 V over the bulk (Vgb on): X2 (g BOOT, d phi0, s OUT), gate +0.1625 V above its threshold
- ss_100C_1v80:
  - Vgb off 2.4867 V, 0.54 V over 1.95 V: X2 (g BOOT, d phi0, s OUT), pair gb, at 612.5 ns, gate -0.0238 V from its threshold (0.711 V)
  - V_DS -1.9888 V, 0.04 V beyond 1.95 V: X1 (g BOOT, d OUT, s phi0), at 890.14 ns
  - V_BS +0.3476 V, 0.05 V beyond +0.3 V: X0 (g AN, d a_1155_74, s phi3), pair bd, at 150.06 ns
- ss_100C_1v60:
  - Vgb off 2.2612 V, 0.31 V over 1.95 V: X2 (g BOOT, d phi0, s OUT), pair gb, at 853.1 ns, gate -0.0280 V from its threshold (0.689 V)
  - V_BS +0.3338 V, 0.03 V beyond +0.3 V: X0 (g AN, d a_1155_74, s phi3), pair bd, at 150.06 ns

Not rated as oxide figures, stated so that no stress is left out (sign-off corners):

- tt_025C_1v80: gate to source/drain of a device while off (its gate-overlap oxide) up to 2.7069 V, X6 (g phi2, d a_897_74, s BOOT) pair gs; gate to bulk while conducting (the channel between them) up to 2.7075 V, X2 (g BOOT, d phi0, s OUT), its gate +0.1625 V from its threshold
- ss_100C_1v80: gate to source/drain of a device while off (its gate-overlap oxide) up to 2.6744 V, X6 (g phi2, d a_897_74, s BOOT) pair gs; gate to bulk while conducting (the channel between them) up to 2.6751 V, X2 (g BOOT, d phi0, s OUT), its gate +0.1629 V from its threshold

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
| tt_025C_1v80 | 8, 12, 16 | 2, 5, 10 | 0.023-0.071 ns | 11.625 ns | 0.000 ns |
| ss_100C_1v80 | 10, 14, 20 | 2, 5, 10 | 0.035-0.107 ns | 13.562 ns | 0.219 ns |

ss_100C_1v60 has no Liberty: at 1.6 V the bootstrap node precharges to about 0.8 V
and would need ~98 % bootstrap gain to pass a full level; the cell does not operate there.
