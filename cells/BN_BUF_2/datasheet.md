# BN_BUF_2

BNCRL buffer/inverter stage with 2x drive: OUT = IN, OUTB = INB, latched on the cell's phi0; sized for 20 fF of wire plus one BN_BUF_1 input on each output (BN_BUF_1: 3 fF)

![layout](layout.png)

Size 11.04 x 2.72 um (24 unithd sites), area 30.03 um2.

Upper (nwell) half: the two pass devices (M1A/B, M6A/B: 1.36/1.0 fingers, as BN_BUF_1) in a p-substrate notch; the nwell stays as 0.84 um stubs at both cell edges (the sc_hd profile a neighbour sees) and a 0.84 um strip under VPWR (continuous along the row, tied to VPB by the row's taps); above the devices run the poly/li1 routing of BOOT, BOOTB, IN, INB and phi2 and the met1 power-clock bars.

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

## Measured on the Magic-extracted netlist (R and C), 24 pseudo-random cycles

| corner | 25 MHz | max frequency | OUT high (min) | OUT low (max) | bootstrap peak | energy/cycle phi0+phi2+phi3 | gate-oxide max (Vgs on, Vgd on, Vgb off) |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | pass | 70 MHz | 1.7985 V | 0.0632 V | 2.5492-2.666 V | 6.255+-2.407+9.057 = 12.905 fJ | 2.5442 V (X7, gb off) |
| ss_100C_1v80 | pass | 50 MHz | 1.7957 V | 0.0501 V | 2.4754-2.6262 V | 6.636+-2.371+8.761 = 13.025 fJ | 2.4793 V (X3, gb off) |
| ss_100C_1v60 | FAIL | none | 1.2036 V | 0.0419 V | 1.7327-2.1968 V | 6.278+-1.834+5.342 = 9.786 fJ | 2.1978 V (X3, gb off) |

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
| tt_025C_1v80 | 1.8230 V X6 (g phi2, d a_335_74, s BOOT) | 1.8230 V X0 (g phi2, d BOOT, s a_177_74) | 2.5442 V X7 (g BOOTB, d phi0, s OUTB) | 2.0593 V X2 (g phi2, d BOOTB, s a_1771_74) | -1.8017 V / 0.3166 V |
| ss_100C_1v80 | 1.8277 V X6 (g phi2, d a_335_74, s BOOT) | 1.8277 V X0 (g phi2, d BOOT, s a_177_74) | 2.4793 V X3 (g BOOT, d phi0, s OUT) | 2.0195 V X1 (g BOOT, d OUT, s phi0) | -1.8014 V / 0.2984 V |
| ss_100C_1v60 (reported only) | 1.6292 V X6 (g phi2, d a_335_74, s BOOT) | 1.6292 V X0 (g phi2, d BOOT, s a_177_74) | 2.1978 V X3 (g BOOT, d phi0, s OUT) | 1.8174 V X1 (g BOOT, d OUT, s phi0) | -1.5920 V / 0.2823 V |

Beyond the rating:

- tt_025C_1v80:
  - Vgb off 2.5442 V, 0.59 V over 1.95 V: X7 (g BOOTB, d phi0, s OUTB), pair gb, at 53.1 ns, gate -0.0002 V from its threshold (0.744 V)
  - V_DS +2.0593 V, 0.11 V beyond 1.95 V: X2 (g phi2, d BOOTB, s a_1771_74), at 572.1 ns
  - V_BS +0.3166 V, 0.02 V beyond +0.3 V: X3 (g BOOT, d phi0, s OUT), pair bs, at 355.7 ns
- ss_100C_1v80:
  - Vgb off 2.4793 V, 0.53 V over 1.95 V: X3 (g BOOT, d phi0, s OUT), pair gb, at 411.5 ns, gate -0.0234 V from its threshold (0.710 V)
  - V_DS -2.0195 V, 0.07 V beyond 1.95 V: X1 (g BOOT, d OUT, s phi0), at 380 ns
- ss_100C_1v60:
  - Vgb off 2.1978 V, 0.25 V over 1.95 V: X3 (g BOOT, d phi0, s OUT), pair gb, at 332.5 ns, gate -0.0651 V from its threshold (0.687 V)

Not rated as oxide figures, stated so that no stress is left out (sign-off corners):

- tt_025C_1v80: gate to source/drain of a device while off (its gate-overlap oxide) up to 2.6660 V, X6 (g phi2, d a_335_74, s BOOT) pair gs; gate to bulk while conducting (the channel between them) up to 2.6665 V, X3 (g BOOT, d phi0, s OUT), its gate +0.1214 V from its threshold
- ss_100C_1v80: gate to source/drain of a device while off (its gate-overlap oxide) up to 2.6262 V, X6 (g phi2, d a_335_74, s BOOT) pair gs; gate to bulk while conducting (the channel between them) up to 2.6270 V, X3 (g BOOT, d phi0, s OUT), its gate +0.1154 V from its threshold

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
| tt_025C_1v80 | 8, 12, 16 | 2, 5, 10 | 0.024-0.069 ns | 12.000 ns | 0.188 ns |
| ss_100C_1v80 | 10, 14, 20 | 2, 5, 10 | 0.036-0.104 ns | 14.000 ns | 0.219 ns |

ss_100C_1v60 has no Liberty: at 1.6 V the bootstrap node precharges to about 0.8 V
and would need ~98 % bootstrap gain to pass a full level; the cell does not operate there.
