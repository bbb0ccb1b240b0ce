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

## Measured on the Magic-extracted netlist (R and C), 24 pseudo-random cycles

| corner | 25 MHz | max frequency | OUT high (min) | OUT low (max) | bootstrap peak | energy/cycle phi0+phi2+phi3 | gate-oxide max (Vgs on, Vgd on, Vgb off) |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | pass | 50 MHz | 1.7981 V | 0.0616 V | 2.5456-2.7195 V | 8.305+-2.539+6.409 = 12.175 fJ | 2.5454 V (X5, gb off) |
| ss_100C_1v80 | pass | 35 MHz | 1.7944 V | 0.0484 V | 2.476-2.6917 V | 8.599+-2.478+6.299 = 12.42 fJ | 2.4862 V (X13, gb off) |
| ss_100C_1v60 | FAIL | none | 1.2069 V | 0.0407 V | 1.7406-2.2746 V | 7.768+-1.926+3.655 = 9.497 fJ | 2.279 V (X0, gb off) |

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
| tt_025C_1v80 | 1.9222 V X4 (g phi2, d a_1211_74, s BOOT) | 1.9222 V X10 (g phi2, d BOOT, s a_1030_74) | 2.5454 V X5 (g BOOTB, d phi0, s OUTB) | 2.3596 V X12 (g phi2, d a_1949_74, s BOOTB) | -1.8058 V / 0.4743 V |
| ss_100C_1v80 | 1.8873 V X4 (g phi2, d a_1211_74, s BOOT) | 1.8873 V X10 (g phi2, d BOOT, s a_1030_74) | 2.4862 V X13 (g BOOT, d phi0, s OUT) | 2.2988 V X12 (g phi2, d a_1949_74, s BOOTB) | -1.8068 V / 0.4417 V |
| ss_100C_1v60 (reported only) | 1.6806 V X4 (g phi2, d a_1211_74, s BOOT) | 1.6806 V X10 (g phi2, d BOOT, s a_1030_74) | 2.2790 V X0 (g BOOTB, d OUTB, s phi0) | 1.9870 V X12 (g phi2, d a_1949_74, s BOOTB) | -1.6027 V / 0.4351 V |

Beyond the rating:

- tt_025C_1v80:
  - Vgb off 2.5454 V, 0.60 V over 1.95 V: X5 (g BOOTB, d phi0, s OUTB), pair gb, at 538.7 ns, gate -0.0002 V from its threshold (0.742 V)
  - V_DS -2.3596 V, 0.41 V beyond 1.95 V: X12 (g phi2, d a_1949_74, s BOOTB), at 860 ns
  - V_BS +0.4743 V, 0.17 V beyond +0.3 V: X9 (g A, d a_958_74, s phi3), pair bd, at 740 ns
- ss_100C_1v80:
  - Vgb off 2.4862 V, 0.54 V over 1.95 V: X13 (g BOOT, d phi0, s OUT), pair gb, at 891.7 ns, gate -0.0174 V from its threshold (0.709 V)
  - V_DS -2.2988 V, 0.35 V beyond 1.95 V: X12 (g phi2, d a_1949_74, s BOOTB), at 860 ns
  - V_BS +0.4417 V, 0.14 V beyond +0.3 V: X9 (g A, d a_958_74, s phi3), pair bd, at 740 ns
- ss_100C_1v60:
  - Vgb off 2.2790 V, 0.33 V over 1.95 V: X0 (g BOOTB, d OUTB, s phi0), pair gb, at 851.5 ns, gate -0.0046 V from its threshold (0.687 V)
  - V_DS -1.9870 V, 0.04 V beyond 1.95 V: X12 (g phi2, d a_1949_74, s BOOTB), at 860 ns
  - V_BS +0.4351 V, 0.14 V beyond +0.3 V: X9 (g A, d a_958_74, s phi3), pair bd, at 740 ns

Not rated as oxide figures, stated so that no stress is left out (sign-off corners):

- tt_025C_1v80: gate to source/drain of a device while off (its gate-overlap oxide) up to 2.7196 V, X12 (g phi2, d a_1949_74, s BOOTB) pair gs; gate to bulk while conducting (the channel between them) up to 2.7230 V, X5 (g BOOTB, d phi0, s OUTB), its gate +0.1773 V from its threshold
- ss_100C_1v80: gate to source/drain of a device while off (its gate-overlap oxide) up to 2.6917 V, X12 (g phi2, d a_1949_74, s BOOTB) pair gs; gate to bulk while conducting (the channel between them) up to 2.6956 V, X0 (g BOOTB, d OUTB, s phi0), its gate +0.1812 V from its threshold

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
| tt_025C_1v80 | 8, 12, 16 | 2, 5, 10 | 0.029-0.082 ns | 12.000 ns | 0.188 ns |
| ss_100C_1v80 | 10, 14, 20 | 2, 5, 10 | 0.042-0.119 ns | 14.000 ns | 0.219 ns |

ss_100C_1v60 has no Liberty: at 1.6 V the bootstrap node precharges to about 0.8 V
and would need ~98 % bootstrap gain to pass a full level; the cell does not operate there.
