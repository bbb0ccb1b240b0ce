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

## Measured on the Magic-extracted netlist (R and C), 24 pseudo-random cycles

| corner | 25 MHz | max frequency | OUT high (min) | OUT low (max) | bootstrap peak | energy/cycle phi0+phi2+phi3 | gate-oxide max (Vgs on, Vgd on, Vgb off) |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | pass | 50 MHz | 1.7982 V | 0.0646 V | 2.539-2.6551 V | 6.327+-2.452+8.526 = 12.401 fJ | 2.5414 V (X3, gb off) |
| ss_100C_1v80 | pass | 35 MHz | 1.7931 V | 0.0526 V | 2.4522-2.6071 V | 6.752+-2.418+8.109 = 12.444 fJ | 2.5108 V (X7, gb off) |
| ss_100C_1v60 | FAIL | none | 1.1511 V | 0.0438 V | 1.6719-2.171 V | 6.421+-1.87+4.835 = 9.386 fJ | 2.1718 V (X3, gb off) |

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
| tt_025C_1v80 | 1.8551 V X6 (g phi2, d a_335_74, s BOOT) | 1.8551 V X0 (g phi2, d BOOT, s a_177_74) | 2.5414 V X3 (g BOOT, d phi0, s OUT) | 2.0542 V X1 (g BOOT, d OUT, s phi0) | -1.8012 V / 0.3095 V |
| ss_100C_1v80 | 1.8574 V X6 (g phi2, d a_335_74, s BOOT) | 1.8574 V X0 (g phi2, d BOOT, s a_177_74) | 2.5108 V X7 (g BOOTB, d phi0, s OUTB) | 2.0143 V X1 (g BOOT, d OUT, s phi0) | -1.8009 V / 0.2934 V |
| ss_100C_1v60 (reported only) | 1.6539 V X6 (g phi2, d a_335_74, s BOOT) | 1.6539 V X0 (g phi2, d BOOT, s a_177_74) | 2.1718 V X3 (g BOOT, d phi0, s OUT) | 1.8125 V X1 (g BOOT, d OUT, s phi0) | -1.5849 V / 0.2777 V |

Beyond the rating:

- tt_025C_1v80:
  - Vgb off 2.5414 V, 0.59 V over 1.95 V: X3 (g BOOT, d phi0, s OUT), pair gb, at 730.9 ns, gate -0.0012 V from its threshold (0.744 V)
  - V_DS -2.0542 V, 0.10 V beyond 1.95 V: X1 (g BOOT, d OUT, s phi0), at 380 ns
  - V_BS +0.3095 V, 0.01 V beyond +0.3 V: X3 (g BOOT, d phi0, s OUT), pair bs, at 355.9 ns
- ss_100C_1v80:
  - Vgb off 2.5108 V, 0.56 V over 1.95 V: X7 (g BOOTB, d phi0, s OUTB), pair gb, at 819.7 ns, gate -0.0002 V from its threshold (0.711 V)
  - V_DS -2.0143 V, 0.06 V beyond 1.95 V: X1 (g BOOT, d OUT, s phi0), at 380 ns
- ss_100C_1v60:
  - Vgb off 2.1718 V, 0.22 V over 1.95 V: X3 (g BOOT, d phi0, s OUT), pair gb, at 333.1 ns, gate -0.0787 V from its threshold (0.685 V)

Not rated as oxide figures, stated so that no stress is left out (sign-off corners):

- tt_025C_1v80: gate to source/drain of a device while off (its gate-overlap oxide) up to 2.6551 V, X6 (g phi2, d a_335_74, s BOOT) pair gs; gate to bulk while conducting (the channel between them) up to 2.6555 V, X3 (g BOOT, d phi0, s OUT), its gate +0.1105 V from its threshold
- ss_100C_1v80: gate to source/drain of a device while off (its gate-overlap oxide) up to 2.6071 V, X6 (g phi2, d a_335_74, s BOOT) pair gs; gate to bulk while conducting (the channel between them) up to 2.6078 V, X3 (g BOOT, d phi0, s OUT), its gate +0.0970 V from its threshold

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
| tt_025C_1v80 | 8, 12, 16 | 2, 5, 10 | 0.025-0.072 ns | 12.000 ns | 0.188 ns |
| ss_100C_1v80 | 10, 14, 20 | 2, 5, 10 | 0.038-0.111 ns | 14.000 ns | 0.219 ns |

ss_100C_1v60 has no Liberty: at 1.6 V the bootstrap node precharges to about 0.8 V
and would need ~98 % bootstrap gain to pass a full level; the cell does not operate there.
