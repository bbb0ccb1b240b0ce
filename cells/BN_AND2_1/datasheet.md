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

## Measured on the Magic-extracted netlist (R and C) between extracted stages, 24 pseudo-random cycles

| corner | 25 MHz | max frequency | OUT high (min) | OUT low (max) | bootstrap peak | energy/cycle phi0+phi2+phi3 | gate-oxide max (Vgs on, Vgd on, Vgb off) |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | pass | 25 MHz | 1.7829 V | -0.1612 V | 2.5004-2.7 V | 8.71+-2.637+4.895 = 10.968 fJ | 2.5463 V (X12, gb off) |
| ss_100C_1v80 | FAIL | none | 1.6898 V | -0.1109 V | 2.3284-2.6422 V | 9.342+-2.535+4.45 = 11.256 fJ | 2.5136 V (X12, gb off) |
| ss_100C_1v60 | FAIL | none | 0.0198 V | 0.5908 V | 0.1124-1.2147 V | 5.832+-1.253+-2.432 = 2.147 fJ | 1.695 V (X3, gs on) |

Swing: OUT/OUTB reach the levels above; the bench passes a '1' at >= 0.9 VDD and a '0' at
<= 0.1 VDD, sampled mid phi0-high, against the Verilog model run in Icarus, at every stage of the
chain around the cell (next section); the cell's own figures are in this table.

## In a chain of extracted stages

Every input reaches the cell through two extracted BN_BUF_1 stages and its outputs drive two more
(bench `function`); every stage carries its design load (here 3 fF of wire per rail, besides the next stage's inputs) and is judged alike, so a level that sinks from stage
to stage fails the cell.
The build runs 25 MHz, the committed fmax and the step above it; "(search)" is the verdict of
`make search` (`make search` on b1b0605, 2026-12-17), where the build did not run that bench.

| corner | bench | 25 MHz | 35 MHz | 50 MHz | 70 MHz | 100 MHz |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | function | pass | fails from l0 | not run (fails below) | not run (fails below) | not run (fails below) |
| ss_100C_1v80 | function | fails from l0 | not run (fails below) | not run (fails below) | not run (fails below) | not run (fails below) |

Stages of the `function` bench at 25 MHz (OUT high min / low max mid phi0-plateau; bootstrap node of the side delivering '1': precharge when phi0 starts rising, peak on the plateau; energy per cycle phi0+phi2+phi3):

| stage | role | tt_025C_1v80: high / low, precharge / peak, energy | ss_100C_1v80: high / low, precharge / peak, energy |
|---|---|---|---|
| d0_0 | driver | 1.791 / -0.160 V, 0.959 / 2.545 V, 7.7-2.4+7.1 = 12.4 fJ | 1.776 / -0.114 V, 0.902 / 2.465 V, 8.2-2.4+6.8 = 12.6 fJ |
| d0_1 | driver | 1.789 / -0.115 V, 0.934 / 2.517 V, 7.4-2.5+6.9 = 11.9 fJ | 1.748 / -0.071 V, 0.855 / 2.394 V, 8.0-2.4+6.4 = 12.0 fJ |
| d1_0 | driver | 1.791 / -0.154 V, 0.959 / 2.545 V, 7.9-2.6+9.0 = 14.2 fJ | 1.776 / -0.107 V, 0.902 / 2.465 V, 8.4-2.6+8.5 = 14.3 fJ |
| d1_1 | driver | 1.796 / -0.123 V, 0.934 / 2.519 V, 6.8-2.6+8.7 = 12.9 fJ | 1.766 / -0.085 V, 0.855 / 2.398 V, 7.5-2.6+8.0 = 12.9 fJ |
| u0 | cell | 1.783 / -0.161 V, 0.932 / 2.500 V, 8.7-2.6+4.9 = 11.0 fJ | 1.690 / -0.111 V, 0.842 / 2.328 V, 9.3-2.5+4.5 = 11.3 fJ |
| l0 | load | 1.782 / -0.160 V, 0.922 / 2.499 V, 7.1-1.9+5.0 = 10.2 fJ | **FAIL** 1.558 / -0.112 V, 0.792 / 2.180 V, 8.0-1.8+4.3 = 10.5 fJ |
| l1 | load | 1.797 / -0.182 V, 0.921 / 2.503 V, 6.3-1.8+5.0 = 9.5 fJ | **FAIL** 1.349 / -0.126 V, 0.719 / 1.893 V, 7.0-1.7+3.9 = 9.3 fJ |

## Gate oxide and device voltages (25 MHz bench, extracted netlist)

Rating of the 1.8 V devices: google/skywater-pdk, docs/rules/device-details/nfet_01v8_lvt/index.rst: "V_DS = 0 to 1.95V, V_GS = 0 to 1.95V, V_BS = +0.3 to -1.95V".
Each device's oxide is judged as the rating means it: Vgs and Vgd while the device conducts
(channel formed: gate above the lower of source/drain by more than the instance's own threshold,
ngspice's BSIM4 vth at that corner and moment, with its body effect), Vgb while it does not.
Magnitudes |Vg - Vx|; devices are the extracted netlist's, with their gate, drain and source nets.

| corner | Vgs on max | Vgd on max | Vgb off max | V_DS max | V_BS min / max |
|---|---|---|---|---|---|
| tt_025C_1v80 | 1.9710 V X3 (g phi2, d a_1151_74, s BOOT) | 1.9710 V X8 (g phi2, d BOOT, s a_970_74) | 2.5463 V X12 (g BOOTB, d phi0, s OUTB) | 2.3379 V X11 (g phi2, d a_1889_74, s BOOTB) | -1.8058 V / 0.4766 V |
| ss_100C_1v80 | 1.9335 V X3 (g phi2, d a_1151_74, s BOOT) | 1.9335 V X8 (g phi2, d BOOT, s a_970_74) | 2.5136 V X12 (g BOOTB, d phi0, s OUTB) | 2.2640 V X11 (g phi2, d a_1889_74, s BOOTB) | -1.8065 V / 0.4433 V |
| ss_100C_1v60 (reported only) | 1.6950 V X3 (g phi2, d a_1151_74, s BOOT) | 1.6950 V X8 (g phi2, d BOOT, s a_970_74) | 1.4421 V X11 (g phi2, d a_1889_74, s BOOTB) | 1.8810 V X9 (g A, d a_898_74, s phi3) | -1.0069 V / 0.4276 V |

Beyond the rating:

- tt_025C_1v80:
  - Vgs on 1.9710 V, 0.02 V over 1.95 V: X3 (g phi2, d a_1151_74, s BOOT), pair gs, at 230 ns, gate +1.3767 V from its threshold (0.594 V)
  - Vgd on 1.9710 V, 0.02 V over 1.95 V: X8 (g phi2, d BOOT, s a_970_74), pair gd, at 230 ns, gate +1.3769 V from its threshold (0.594 V)
  - Vgb off 2.5463 V, 0.60 V over 1.95 V: X12 (g BOOTB, d phi0, s OUTB), pair gb, at 175.7 ns, gate -0.0001 V from its threshold (0.744 V)
  - V_DS -2.3379 V, 0.39 V beyond 1.95 V: X11 (g phi2, d a_1889_74, s BOOTB), at 1020 ns
  - V_BS +0.4766 V, 0.18 V beyond +0.3 V: X9 (g A, d a_898_74, s phi3), pair bd, at 220 ns
- ss_100C_1v80:
  - Vgb off 2.5136 V, 0.56 V over 1.95 V: X12 (g BOOTB, d phi0, s OUTB), pair gb, at 215.1 ns, gate -0.0003 V from its threshold (0.712 V)
  - V_DS -2.2640 V, 0.31 V beyond 1.95 V: X11 (g phi2, d a_1889_74, s BOOTB), at 1020 ns
  - V_BS +0.4433 V, 0.14 V beyond +0.3 V: X9 (g A, d a_898_74, s phi3), pair bd, at 820 ns
- ss_100C_1v60:
  - V_BS +0.4276 V, 0.13 V beyond +0.3 V: X9 (g A, d a_898_74, s phi3), pair bd, at 1020.02 ns

Not rated as oxide figures, stated so that no stress is left out (sign-off corners):

- tt_025C_1v80: gate to source/drain of a device while off (its gate-overlap oxide) up to 2.7000 V, X11 (g phi2, d a_1889_74, s BOOTB) pair gs; gate to bulk while conducting (the channel between them) up to 2.7036 V, X12 (g BOOTB, d phi0, s OUTB), its gate +0.1548 V from its threshold
- ss_100C_1v80: gate to source/drain of a device while off (its gate-overlap oxide) up to 2.6422 V, X11 (g phi2, d a_1889_74, s BOOTB) pair gs; gate to bulk while conducting (the channel between them) up to 2.6464 V, X15 (g BOOTB, d OUTB, s phi0), its gate +0.1305 V from its threshold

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
| tt_025C_1v80 | 8, 12, 16 | 2, 5, 10 | 0.025-0.071 ns | 11.719 ns | 0.047 ns |
| ss_100C_1v80 | 10, 14, 20 | 2, 5, 10 | 0.036-0.104 ns | 13.672 ns | 0.055 ns |

ss_100C_1v60 has no Liberty: at 1.6 V the bootstrap node precharges to about 0.8 V
and would need ~98 % bootstrap gain to pass a full level; the cell does not operate there.
