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

## Measured on the Magic-extracted netlist (R and C), 24 pseudo-random cycles

| corner | 25 MHz | max frequency | OUT high (min) | OUT low (max) | bootstrap peak | energy/cycle phi0+phi2+phi3 | gate-oxide max (Vgs on, Vgd on, Vgb off) |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | pass | 50 MHz | 1.7999 V | 0.0673 V | 2.5254-2.6209 V | 1.586+-0.135+15.893 = 17.344 fJ | 2.5346 V (X0, gb off) |
| ss_100C_1v80 | pass | 35 MHz | 1.795 V | 0.0597 V | 2.4332-2.5677 V | 2.031+-0.126+15.878 = 17.783 fJ | 2.5138 V (X4, gb off) |
| ss_100C_1v60 | FAIL | none | 1.0789 V | 0.0527 V | 1.6215-2.1175 V | 2.916+-0.077+11.071 = 13.91 fJ | 2.1202 V (X4, gb off) |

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
| tt_025C_1v80 | 1.9640 V X10 (g phi2, d BOOT, s a_933_74) | 1.9641 V X10 (g phi2, d BOOT, s a_933_74) | 2.5346 V X0 (g BOOT, d phi0, s OUT) | 2.0157 V X11 (g BOOTB, d OUTB, s phi0) | -1.8030 V / 0.3027 V |
| ss_100C_1v80 | 1.9610 V X10 (g phi2, d BOOT, s a_933_74) | 1.9610 V X10 (g phi2, d BOOT, s a_933_74) | 2.5138 V X4 (g BOOTB, d phi0, s OUTB) | 1.9852 V X11 (g BOOTB, d OUTB, s phi0) | -1.8031 V / 0.2808 V |
| ss_100C_1v60 (reported only) | 1.7415 V X10 (g phi2, d BOOT, s a_933_74) | 1.7416 V X10 (g phi2, d BOOT, s a_933_74) | 2.1202 V X4 (g BOOTB, d phi0, s OUTB) | 1.7875 V X11 (g BOOTB, d OUTB, s phi0) | -1.5628 V / 0.2708 V |

Beyond the rating:

- tt_025C_1v80:
  - Vgs on 1.9640 V, 0.01 V over 1.95 V: X10 (g phi2, d BOOT, s a_933_74), pair gs, at 110 ns, gate +1.3667 V from its threshold (0.597 V)
  - Vgd on 1.9641 V, 0.01 V over 1.95 V: X10 (g phi2, d BOOT, s a_933_74), pair gd, at 110 ns, gate +1.3667 V from its threshold (0.597 V)
  - Vgb off 2.5346 V, 0.58 V over 1.95 V: X0 (g BOOT, d phi0, s OUT), pair gb, at 300 ns, gate -0.0127 V from its threshold (0.744 V)
  - V_DS -2.0157 V, 0.07 V beyond 1.95 V: X11 (g BOOTB, d OUTB, s phi0), at 770.5 ns
  - V_BS +0.3027 V, 0.00 V beyond +0.3 V: X0 (g BOOT, d phi0, s OUT), pair bs, at 800.7 ns
- ss_100C_1v80:
  - Vgs on 1.9610 V, 0.01 V over 1.95 V: X10 (g phi2, d BOOT, s a_933_74), pair gs, at 110 ns, gate +1.3662 V from its threshold (0.595 V)
  - Vgd on 1.9610 V, 0.01 V over 1.95 V: X10 (g phi2, d BOOT, s a_933_74), pair gd, at 110 ns, gate +1.3662 V from its threshold (0.595 V)
  - Vgb off 2.5138 V, 0.56 V over 1.95 V: X4 (g BOOTB, d phi0, s OUTB), pair gb, at 937.9 ns, gate -0.0003 V from its threshold (0.712 V)
  - V_DS -1.9852 V, 0.04 V beyond 1.95 V: X11 (g BOOTB, d OUTB, s phi0), at 770.3 ns
- ss_100C_1v60:
  - Vgb off 2.1202 V, 0.17 V over 1.95 V: X4 (g BOOTB, d phi0, s OUTB), pair gb, at 180 ns, gate -0.1255 V from its threshold (0.685 V)

Not rated as oxide figures, stated so that no stress is left out (sign-off corners):

- tt_025C_1v80: gate to source/drain of a device while off (its gate-overlap oxide) up to 2.6209 V, X2 (g phi2, d BOOTB, s a_933_242) pair gd; gate to bulk while conducting (the channel between them) up to 2.6226 V, X4 (g BOOTB, d phi0, s OUTB), its gate +0.0755 V from its threshold
- ss_100C_1v80: gate to source/drain of a device while off (its gate-overlap oxide) up to 2.5677 V, X2 (g phi2, d BOOTB, s a_933_242) pair gd; gate to bulk while conducting (the channel between them) up to 2.5696 V, X4 (g BOOTB, d phi0, s OUTB), its gate +0.0552 V from its threshold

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
| tt_025C_1v80 | 8, 12, 16 | 2, 5, 10 | 0.025-0.077 ns | 11.625 ns | 0.000 ns |
| ss_100C_1v80 | 10, 14, 20 | 2, 5, 10 | 0.037-0.118 ns | 13.562 ns | 0.000 ns |

ss_100C_1v60 has no Liberty: at 1.6 V the bootstrap node precharges to about 0.8 V
and would need ~98 % bootstrap gain to pass a full level; the cell does not operate there.
