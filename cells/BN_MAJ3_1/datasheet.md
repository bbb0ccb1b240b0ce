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

## Measured on the Magic-extracted netlist (R and C), 24 pseudo-random cycles

| corner | 25 MHz | max frequency | OUT high (min) | OUT low (max) | bootstrap peak | energy/cycle phi0+phi2+phi3 | gate-oxide max (Vgs on, Vgd on, Vgb off) |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | pass | 50 MHz | 1.7998 V | 0.0761 V | 2.5443-2.6968 V | 1.735+-0.205+15.864 = 17.394 fJ | 2.5518 V (X12, gb off) |
| ss_100C_1v80 | pass | 35 MHz | 1.7987 V | 0.0652 V | 2.4617-2.6635 V | 2.092+-0.192+15.806 = 17.706 fJ | 2.4757 V (X17, gb off) |
| ss_100C_1v60 | FAIL | none | 1.1329 V | 0.0571 V | 1.6863-2.2547 V | 2.701+-0.129+10.895 = 13.468 fJ | 2.2616 V (X12, gb off) |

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
| tt_025C_1v80 | 1.9602 V X14 (g phi2, d BOOTB, s q) | 1.9602 V X14 (g phi2, d BOOTB, s q) | 2.5518 V X12 (g BOOTB, d OUTB, s phi0) | 2.0224 V X0 (g BOOTB, d phi0, s OUTB) | -1.8078 V / 0.3646 V |
| ss_100C_1v80 | 1.9579 V X14 (g phi2, d BOOTB, s q) | 1.9579 V X14 (g phi2, d BOOTB, s q) | 2.4757 V X17 (g BOOT, d phi0, s OUT) | 1.9910 V X0 (g BOOTB, d phi0, s OUTB) | -1.8083 V / 0.3218 V |
| ss_100C_1v60 (reported only) | 1.7437 V X14 (g phi2, d BOOTB, s q) | 1.7436 V X14 (g phi2, d BOOTB, s q) | 2.2616 V X12 (g BOOTB, d OUTB, s phi0) | 1.7950 V X0 (g BOOTB, d phi0, s OUTB) | -1.6073 V / 0.3133 V |

Beyond the rating:

- tt_025C_1v80:
  - Vgs on 1.9602 V, 0.01 V over 1.95 V: X14 (g phi2, d BOOTB, s q), pair gs, at 110 ns, gate +1.3620 V from its threshold (0.598 V)
  - Vgd on 1.9602 V, 0.01 V over 1.95 V: X14 (g phi2, d BOOTB, s q), pair gd, at 110 ns, gate +1.3620 V from its threshold (0.598 V)
  - Vgb off 2.5518 V, 0.60 V over 1.95 V: X12 (g BOOTB, d OUTB, s phi0), pair gb, at 500 ns, gate -0.0003 V from its threshold (0.745 V)
  - V_DS +2.0224 V, 0.07 V beyond 1.95 V: X0 (g BOOTB, d phi0, s OUTB), at 850.7 ns
  - V_BS +0.3646 V, 0.06 V beyond +0.3 V: X9 (g A, d a_367_74, s VGND), pair bd, at 185.3 ns
- ss_100C_1v80:
  - Vgs on 1.9579 V, 0.01 V over 1.95 V: X14 (g phi2, d BOOTB, s q), pair gs, at 110 ns, gate +1.3622 V from its threshold (0.596 V)
  - Vgd on 1.9579 V, 0.01 V over 1.95 V: X14 (g phi2, d BOOTB, s q), pair gd, at 110 ns, gate +1.3622 V from its threshold (0.596 V)
  - Vgb off 2.4757 V, 0.53 V over 1.95 V: X17 (g BOOT, d phi0, s OUT), pair gb, at 260 ns, gate -0.0420 V from its threshold (0.712 V)
  - V_DS +1.9910 V, 0.04 V beyond 1.95 V: X0 (g BOOTB, d phi0, s OUTB), at 850.5 ns
  - V_BS +0.3218 V, 0.02 V beyond +0.3 V: X9 (g A, d a_367_74, s VGND), pair bd, at 185.9 ns
- ss_100C_1v60:
  - Vgb off 2.2616 V, 0.31 V over 1.95 V: X12 (g BOOTB, d OUTB, s phi0), pair gb, at 820 ns, gate -0.0359 V from its threshold (0.690 V)
  - V_BS +0.3133 V, 0.01 V beyond +0.3 V: X9 (g A, d a_367_74, s VGND), pair bd, at 186.3 ns

Not rated as oxide figures, stated so that no stress is left out (sign-off corners):

- tt_025C_1v80: gate to source/drain of a device while off (its gate-overlap oxide) up to 2.6968 V, X14 (g phi2, d BOOTB, s q) pair gd; gate to bulk while conducting (the channel between them) up to 2.7038 V, X12 (g BOOTB, d OUTB, s phi0), its gate +0.1511 V from its threshold
- ss_100C_1v80: gate to source/drain of a device while off (its gate-overlap oxide) up to 2.6635 V, X14 (g phi2, d BOOTB, s q) pair gd; gate to bulk while conducting (the channel between them) up to 2.6712 V, X12 (g BOOTB, d OUTB, s phi0), its gate +0.1507 V from its threshold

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
