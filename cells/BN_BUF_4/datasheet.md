# BN_BUF_4

BNCRL buffer/inverter stage with 4x drive: OUT = IN, OUTB = INB, latched on the cell's phi0; sized for 40 fF of wire plus one BN_BUF_1 input on each output (BN_BUF_1: 3 fF)

![layout](layout.png)

Size 13.34 x 2.72 um (29 unithd sites), area 36.28 um2.

Upper (nwell) half: the three-finger pass devices (M1A-C, M6A-C: 1.36/1.0 fingers) in one strip in a p-substrate notch, phi0 contacts shared between neighbouring fingers and between OUT and OUTB; the nwell stays as 0.84 um stubs at both cell edges (the sc_hd profile a neighbour sees) and a 0.84 um strip under VPWR (continuous along the row, tied to VPB by the row's taps); above the devices run the poly/li1 routing of BOOT, BOOTB, IN, INB and phi2 and the met1 power-clock bars.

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
| tt_025C_1v80 | pass | 50 MHz | 1.7974 V | 0.1018 V | 2.5608-2.6748 V | 8.806+-3.065+12.669 = 18.409 fJ | 2.544 V (X6, gb off) |
| ss_100C_1v80 | pass | 35 MHz | 1.7922 V | 0.0841 V | 2.4826-2.6317 V | 9.342+-3.02+12.124 = 18.447 fJ | 2.4877 V (X8, gb off) |
| ss_100C_1v60 | FAIL | none | 1.1656 V | 0.0722 V | 1.6978-2.2024 V | 8.656+-2.33+7.325 = 13.651 fJ | 2.2039 V (X8, gb off) |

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
| tt_025C_1v80 | 1.8778 V X9 (g phi2, d a_335_74, s BOOT) | 1.8778 V X1 (g phi2, d BOOT, s a_177_74) | 2.5440 V X6 (g BOOTB, d OUTB, s phi0) | 2.0935 V X5 (g phi2, d BOOTB, s a_2283_74) | -1.8022 V / 0.3167 V |
| ss_100C_1v80 | 1.8768 V X9 (g phi2, d a_335_74, s BOOT) | 1.8768 V X1 (g phi2, d BOOT, s a_177_74) | 2.4877 V X8 (g BOOT, d phi0, s OUT) | 2.0513 V X2 (g BOOT, d phi0, s OUT) | -1.8015 V / 0.2981 V |
| ss_100C_1v60 (reported only) | 1.6706 V X9 (g phi2, d a_335_74, s BOOT) | 1.6706 V X1 (g phi2, d BOOT, s a_177_74) | 2.2039 V X8 (g BOOT, d phi0, s OUT) | 1.8449 V X2 (g BOOT, d phi0, s OUT) | -1.5845 V / 0.2831 V |

Beyond the rating:

- tt_025C_1v80:
  - Vgb off 2.5440 V, 0.59 V over 1.95 V: X6 (g BOOTB, d OUTB, s phi0), pair gb, at 59.1 ns, gate -0.0000 V from its threshold (0.744 V)
  - V_DS +2.0935 V, 0.14 V beyond 1.95 V: X5 (g phi2, d BOOTB, s a_2283_74), at 572.5 ns
  - V_BS +0.3167 V, 0.02 V beyond +0.3 V: X8 (g BOOT, d phi0, s OUT), pair bs, at 356.5 ns
- ss_100C_1v80:
  - Vgb off 2.4877 V, 0.54 V over 1.95 V: X8 (g BOOT, d phi0, s OUT), pair gb, at 411.5 ns, gate -0.0150 V from its threshold (0.710 V)
  - V_DS +2.0513 V, 0.10 V beyond 1.95 V: X2 (g BOOT, d phi0, s OUT), at 380 ns
- ss_100C_1v60:
  - Vgb off 2.2039 V, 0.25 V over 1.95 V: X8 (g BOOT, d phi0, s OUT), pair gb, at 332.5 ns, gate -0.0593 V from its threshold (0.687 V)

Not rated as oxide figures, stated so that no stress is left out (sign-off corners):

- tt_025C_1v80: gate to source/drain of a device while off (its gate-overlap oxide) up to 2.6748 V, X9 (g phi2, d a_335_74, s BOOT) pair gs; gate to bulk while conducting (the channel between them) up to 2.6756 V, X8 (g BOOT, d phi0, s OUT), its gate +0.1305 V from its threshold
- ss_100C_1v80: gate to source/drain of a device while off (its gate-overlap oxide) up to 2.6317 V, X9 (g phi2, d a_335_74, s BOOT) pair gs; gate to bulk while conducting (the channel between them) up to 2.6330 V, X8 (g BOOT, d phi0, s OUT), its gate +0.1212 V from its threshold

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
| tt_025C_1v80 | 8, 12, 16 | 2, 5, 10 | 0.023-0.055 ns | 12.000 ns | 0.188 ns |
| ss_100C_1v80 | 10, 14, 20 | 2, 5, 10 | 0.035-0.084 ns | 14.000 ns | 0.219 ns |

ss_100C_1v60 has no Liberty: at 1.6 V the bootstrap node precharges to about 0.8 V
and would need ~98 % bootstrap gain to pass a full level; the cell does not operate there.
