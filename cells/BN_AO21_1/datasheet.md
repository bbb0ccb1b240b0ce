# BN_AO21_1

BNCRL AND-OR stage: OUT = (A&B)|C, OUTB = ~((A&B)|C), latched on the cell's phi0

![layout](layout.png)

Size 15.64 x 2.72 um (34 unithd sites), area 42.54 um2.

Upper (nwell) half: from the left: the BOOTB discharge (lower row only, at the edge), the 1.36-wide (A-B)||C BOOT precharge stack and the pass devices (M1A/B, M6A/B: 1.36/1.0 fingers) in the p-substrate notch, a second device row over the lower-half row (M7/M9, and the devices the lower row's BN, AN, CN gate lines form there on pb, 0.62 wide), and the BOOTB precharge ((AN||BN) then CN, 1.36 wide, full notch height); the nwell stays as 0.84 um stubs at both cell edges and a 0.84 um strip under VPWR; above the rows the input pads and met1 pins, the B and C poly bridges, the phi2 contact, CN, BOOTB and db on li1 along the top.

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
| tt_025C_1v80 | pass | 50 MHz | 1.7984 V | 0.0701 V | 2.5094-2.7422 V | 4.79+-0.895+9.318 = 13.212 fJ | 2.5541 V (X21, gb off) |
| ss_100C_1v80 | pass | 35 MHz | 1.7952 V | 0.0574 V | 2.4498-2.7214 V | 4.832+-0.826+9.363 = 13.369 fJ | 2.4958 V (X21, gb off) |
| ss_100C_1v60 | FAIL | none | 1.2351 V | 0.0501 V | 1.7819-2.3365 V | 4.324+-0.639+6.508 = 10.193 fJ | 2.279 V (X21, gb off) |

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
| tt_025C_1v80 | 2.0872 V X13 (g phi2, d a_2257_74, s BOOT) | 2.0872 V X6 (g phi2, d BOOT, s p) | 2.5541 V X21 (g BOOT, d OUT, s phi0) | 2.3180 V X9 (g phi2, d a_2257_222, s BOOTB) | -1.8167 V / 0.5027 V |
| ss_100C_1v80 | 2.0209 V X22 (g phi2, d BOOTB, s db) | 2.0208 V X22 (g phi2, d BOOTB, s db) | 2.4958 V X21 (g BOOT, d OUT, s phi0) | 2.2254 V X9 (g phi2, d a_2257_222, s BOOTB) | -1.8165 V / 0.4642 V |
| ss_100C_1v60 (reported only) | 1.8037 V X22 (g phi2, d BOOTB, s db) | 1.8036 V X22 (g phi2, d BOOTB, s db) | 2.2790 V X21 (g BOOT, d OUT, s phi0) | 1.8992 V X9 (g phi2, d a_2257_222, s BOOTB) | -1.6134 V / 0.4562 V |

Beyond the rating:

- tt_025C_1v80:
  - Vgs on 2.0872 V, 0.14 V over 1.95 V: X13 (g phi2, d a_2257_74, s BOOT), pair gs, at 550 ns, gate +1.5318 V from its threshold (0.555 V)
  - Vgd on 2.0872 V, 0.14 V over 1.95 V: X6 (g phi2, d BOOT, s p), pair gd, at 550 ns, gate +1.5316 V from its threshold (0.556 V)
  - Vgb off 2.5541 V, 0.60 V over 1.95 V: X21 (g BOOT, d OUT, s phi0), pair gb, at 855.1 ns, gate -0.0003 V from its threshold (0.745 V)
  - V_DS -2.3180 V, 0.37 V beyond 1.95 V: X9 (g phi2, d a_2257_222, s BOOTB), at 820 ns
  - V_BS +0.5027 V, 0.20 V beyond +0.3 V: X6 (g phi2, d BOOT, s p), pair bs, at 539.9 ns
- ss_100C_1v80:
  - Vgs on 2.0209 V, 0.07 V over 1.95 V: X22 (g phi2, d BOOTB, s db), pair gs, at 430 ns, gate +1.4444 V from its threshold (0.577 V)
  - Vgd on 2.0208 V, 0.07 V over 1.95 V: X22 (g phi2, d BOOTB, s db), pair gd, at 430 ns, gate +1.4444 V from its threshold (0.577 V)
  - Vgb off 2.4958 V, 0.55 V over 1.95 V: X21 (g BOOT, d OUT, s phi0), pair gb, at 852.1 ns, gate -0.0221 V from its threshold (0.712 V)
  - V_DS -2.2254 V, 0.28 V beyond 1.95 V: X9 (g phi2, d a_2257_222, s BOOTB), at 820 ns
  - V_BS +0.4642 V, 0.16 V beyond +0.3 V: X6 (g phi2, d BOOT, s p), pair bs, at 540 ns
- ss_100C_1v60:
  - Vgb off 2.2790 V, 0.33 V over 1.95 V: X21 (g BOOT, d OUT, s phi0), pair gb, at 652.1 ns, gate -0.0160 V from its threshold (0.690 V)
  - V_BS +0.4562 V, 0.16 V beyond +0.3 V: X6 (g phi2, d BOOT, s p), pair bs, at 540 ns

Not rated as oxide figures, stated so that no stress is left out (sign-off corners):

- tt_025C_1v80: gate to source/drain of a device while off (its gate-overlap oxide) up to 2.7422 V, X13 (g phi2, d a_2257_74, s BOOT) pair gs; gate to bulk while conducting (the channel between them) up to 2.7489 V, X21 (g BOOT, d OUT, s phi0), its gate +0.1963 V from its threshold
- ss_100C_1v80: gate to source/drain of a device while off (its gate-overlap oxide) up to 2.7214 V, X13 (g phi2, d a_2257_74, s BOOT) pair gs; gate to bulk while conducting (the channel between them) up to 2.7287 V, X21 (g BOOT, d OUT, s phi0), its gate +0.2084 V from its threshold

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
| tt_025C_1v80 | 8, 12, 16 | 2, 5, 10 | 0.022-0.062 ns | 11.625 ns | 0.188 ns |
| ss_100C_1v80 | 10, 14, 20 | 2, 5, 10 | 0.033-0.091 ns | 13.562 ns | 0.219 ns |

ss_100C_1v60 has no Liberty: at 1.6 V the bootstrap node precharges to about 0.8 V
and would need ~98 % bootstrap gain to pass a full level; the cell does not operate there.
