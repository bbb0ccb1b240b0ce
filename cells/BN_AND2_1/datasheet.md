# BN_AND2_1

BNCRL 2-input AND/NAND stage: OUT = A&B, OUTB = ~(A&B), latched on the cell's phi0

![layout](layout.png)

Size 14.72 x 2.72 um (32 unithd sites), area 40.04 um2.

Upper (nwell) half: the pass devices (M1A/B, M6A/B: 1.36/1.0 fingers) in the p-substrate notch at the two cell ends; the nwell stays as 0.84 um stubs at both cell edges and a 0.84 um strip under VPWR; between the pass strips, above the two control chains, run the input crossings (BN and AN poly bridges, A on met1 on the phi1 track, B on li1 along the top), the BOOT/BOOTB risers and the met1 power-clock bars.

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
| tt_025C_1v80 | pass | 50 MHz | 1.798 V | 0.0649 V | 2.5361-2.7136 V | 7.884+-2.543+5.401 = 10.741 fJ | 2.5463 V (X12, gb off) |
| ss_100C_1v80 | pass | 35 MHz | 1.7941 V | 0.0525 V | 2.4661-2.6854 V | 8.153+-2.48+5.332 = 11.005 fJ | 2.4762 V (X4, gb off) |
| ss_100C_1v60 | FAIL | none | 1.2104 V | 0.0445 V | 1.7387-2.2692 V | 7.342+-1.93+3.074 = 8.486 fJ | 2.2735 V (X15, gb off) |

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
| tt_025C_1v80 | 1.9273 V X3 (g phi2, d a_1151_74, s BOOT) | 1.9273 V X8 (g phi2, d BOOT, s a_970_74) | 2.5463 V X12 (g BOOTB, d phi0, s OUTB) | 2.3425 V X11 (g phi2, d a_1889_74, s BOOTB) | -1.8056 V / 0.4747 V |
| ss_100C_1v80 | 1.8894 V X3 (g phi2, d a_1151_74, s BOOT) | 1.8894 V X8 (g phi2, d BOOT, s a_970_74) | 2.4762 V X4 (g BOOT, d phi0, s OUT) | 2.2800 V X11 (g phi2, d a_1889_74, s BOOTB) | -1.8065 V / 0.4419 V |
| ss_100C_1v60 (reported only) | 1.6827 V X3 (g phi2, d a_1151_74, s BOOT) | 1.6827 V X8 (g phi2, d BOOT, s a_970_74) | 2.2735 V X15 (g BOOTB, d OUTB, s phi0) | 1.9690 V X11 (g phi2, d a_1889_74, s BOOTB) | -1.6026 V / 0.4352 V |

Beyond the rating:

- tt_025C_1v80:
  - Vgb off 2.5463 V, 0.60 V over 1.95 V: X12 (g BOOTB, d phi0, s OUTB), pair gb, at 611.5 ns, gate -0.0000 V from its threshold (0.744 V)
  - V_DS -2.3425 V, 0.39 V beyond 1.95 V: X11 (g phi2, d a_1889_74, s BOOTB), at 860 ns
  - V_BS +0.4747 V, 0.17 V beyond +0.3 V: X9 (g A, d a_898_74, s phi3), pair bd, at 740 ns
- ss_100C_1v80:
  - Vgb off 2.4762 V, 0.53 V over 1.95 V: X4 (g BOOT, d phi0, s OUT), pair gb, at 891.5 ns, gate -0.0268 V from its threshold (0.711 V)
  - V_DS -2.2800 V, 0.33 V beyond 1.95 V: X11 (g phi2, d a_1889_74, s BOOTB), at 860 ns
  - V_BS +0.4419 V, 0.14 V beyond +0.3 V: X9 (g A, d a_898_74, s phi3), pair bd, at 740 ns
- ss_100C_1v60:
  - Vgb off 2.2735 V, 0.32 V over 1.95 V: X15 (g BOOTB, d OUTB, s phi0), pair gb, at 851.3 ns, gate -0.0113 V from its threshold (0.689 V)
  - V_DS -1.9690 V, 0.02 V beyond 1.95 V: X11 (g phi2, d a_1889_74, s BOOTB), at 860 ns
  - V_BS +0.4352 V, 0.14 V beyond +0.3 V: X9 (g A, d a_898_74, s phi3), pair bd, at 740 ns

Not rated as oxide figures, stated so that no stress is left out (sign-off corners):

- tt_025C_1v80: gate to source/drain of a device while off (its gate-overlap oxide) up to 2.7136 V, X11 (g phi2, d a_1889_74, s BOOTB) pair gs; gate to bulk while conducting (the channel between them) up to 2.7168 V, X12 (g BOOTB, d phi0, s OUTB), its gate +0.1680 V from its threshold
- ss_100C_1v80: gate to source/drain of a device while off (its gate-overlap oxide) up to 2.6854 V, X11 (g phi2, d a_1889_74, s BOOTB) pair gs; gate to bulk while conducting (the channel between them) up to 2.6891 V, X12 (g BOOTB, d phi0, s OUTB), its gate +0.1731 V from its threshold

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
| tt_025C_1v80 | 8, 12, 16 | 2, 5, 10 | 0.025-0.071 ns | 12.000 ns | 0.188 ns |
| ss_100C_1v80 | 10, 14, 20 | 2, 5, 10 | 0.036-0.104 ns | 14.000 ns | 0.219 ns |

ss_100C_1v60 has no Liberty: at 1.6 V the bootstrap node precharges to about 0.8 V
and would need ~98 % bootstrap gain to pass a full level; the cell does not operate there.
