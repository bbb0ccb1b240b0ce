# BN_AND3_1

BNCRL 3-input AND/NAND stage: OUT = A&B&C, OUTB = ~(A&B&C), latched on the cell's phi0

![layout](layout.png)

Size 13.8 x 2.72 um (30 unithd sites), area 37.54 um2.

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

## Measured on the Magic-extracted netlist (R and C), 24 pseudo-random cycles

| corner | 25 MHz | max frequency | OUT high (min) | OUT low (max) | bootstrap peak | energy/cycle phi0+phi2+phi3 | gate-oxide max (Vgs on, Vgd on, Vgb off) |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | pass | 50 MHz | 1.7988 V | 0.0939 V | 2.52-2.7292 V | 4.112+-0.812+2.391 = 5.69 fJ | 2.5315 V (X12, gb off) |
| ss_100C_1v80 | pass | 35 MHz | 1.795 V | 0.0809 V | 2.4486-2.7142 V | 4.158+-0.717+2.499 = 5.939 fJ | 2.5099 V (X15, gb off) |
| ss_100C_1v60 | FAIL | none | 1.1988 V | 0.0705 V | 1.7393-2.3223 V | 3.74+-0.56+1.811 = 4.991 fJ | 2.2996 V (X15, gb off) |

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
| tt_025C_1v80 | 2.2004 V X17 (g phi2, d p, s BOOT) | 2.2003 V X17 (g phi2, d p, s BOOT) | 2.5315 V X12 (g BOOT, d phi0, s OUT) | 2.2385 V X11 (g phi2, d BOOTB, s a_281_222) | -1.8126 V / 0.5351 V |
| ss_100C_1v80 | 2.0666 V X17 (g phi2, d p, s BOOT) | 2.0665 V X5 (g phi2, d BOOT, s a_281_74) | 2.5099 V X15 (g BOOTB, d phi0, s OUTB) | 2.1590 V X11 (g phi2, d BOOTB, s a_281_222) | -1.8168 V / 0.4824 V |
| ss_100C_1v60 (reported only) | 1.8446 V X17 (g phi2, d p, s BOOT) | 1.8446 V X5 (g phi2, d BOOT, s a_281_74) | 2.2996 V X15 (g BOOTB, d phi0, s OUTB) | 1.8875 V X0 (g A, d phi3, s a_2165_74) | -1.6137 V / 0.4745 V |

Beyond the rating:

- tt_025C_1v80:
  - Vgs on 2.2004 V, 0.25 V over 1.95 V: X17 (g phi2, d p, s BOOT), pair gs, at 350 ns, gate +1.6747 V from its threshold (0.526 V)
  - Vgd on 2.2003 V, 0.25 V over 1.95 V: X17 (g phi2, d p, s BOOT), pair gd, at 350 ns, gate +1.6747 V from its threshold (0.526 V)
  - Vgb off 2.5315 V, 0.58 V over 1.95 V: X12 (g BOOT, d phi0, s OUT), pair gb, at 611.5 ns, gate -0.0169 V from its threshold (0.745 V)
  - V_DS +2.2385 V, 0.29 V beyond 1.95 V: X11 (g phi2, d BOOTB, s a_281_222), at 980 ns
  - V_BS +0.5351 V, 0.24 V beyond +0.3 V: X18 (g B, d a_2165_74, s a_2093_74), pair bd, at 460 ns
- ss_100C_1v80:
  - Vgs on 2.0666 V, 0.12 V over 1.95 V: X17 (g phi2, d p, s BOOT), pair gs, at 470 ns, gate +1.4953 V from its threshold (0.571 V)
  - Vgd on 2.0665 V, 0.12 V over 1.95 V: X5 (g phi2, d BOOT, s a_281_74), pair gd, at 470 ns, gate +1.4955 V from its threshold (0.571 V)
  - Vgb off 2.5099 V, 0.56 V over 1.95 V: X15 (g BOOTB, d phi0, s OUTB), pair gb, at 691.7 ns, gate -0.0031 V from its threshold (0.711 V)
  - V_DS +2.1590 V, 0.21 V beyond 1.95 V: X11 (g phi2, d BOOTB, s a_281_222), at 980 ns
  - V_BS +0.4824 V, 0.18 V beyond +0.3 V: X17 (g phi2, d p, s BOOT), pair bd, at 458.5 ns
- ss_100C_1v60:
  - Vgb off 2.2996 V, 0.35 V over 1.95 V: X15 (g BOOTB, d phi0, s OUTB), pair gb, at 454.3 ns, gate -0.0002 V from its threshold (0.691 V)
  - V_BS +0.4745 V, 0.17 V beyond +0.3 V: X17 (g phi2, d p, s BOOT), pair bd, at 459.1 ns

Not rated as oxide figures, stated so that no stress is left out (sign-off corners):

- tt_025C_1v80: gate to source/drain of a device while off (its gate-overlap oxide) up to 2.7292 V, X11 (g phi2, d BOOTB, s a_281_222) pair gd; gate to bulk while conducting (the channel between them) up to 2.7362 V, X15 (g BOOTB, d phi0, s OUTB), its gate +0.1839 V from its threshold
- ss_100C_1v80: gate to source/drain of a device while off (its gate-overlap oxide) up to 2.7143 V, X11 (g phi2, d BOOTB, s a_281_222) pair gd; gate to bulk while conducting (the channel between them) up to 2.7220 V, X15 (g BOOTB, d phi0, s OUTB), its gate +0.2016 V from its threshold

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
| tt_025C_1v80 | 8, 12, 16 | 2, 5, 10 | 0.025-0.073 ns | 12.000 ns | 0.188 ns |
| ss_100C_1v80 | 10, 14, 20 | 2, 5, 10 | 0.037-0.106 ns | 14.000 ns | 0.219 ns |

ss_100C_1v60 has no Liberty: at 1.6 V the bootstrap node precharges to about 0.8 V
and would need ~98 % bootstrap gain to pass a full level; the cell does not operate there.
