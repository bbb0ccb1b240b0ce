# BN_XOR2_1

BNCRL 2-input XOR stage: OUT = A^B, OUTB = ~(A^B), latched on the cell's phi0

![layout](layout.png)

Size 14.72 x 2.72 um (32 unithd sites), area 40.04 um2.

Upper (nwell) half: the four pass fingers (M1A/B, M6A/B: 1.36/1.0) in the p-substrate notch at the two cell ends as in BN_AND2_1; between them, above the two mirrored control strips, the four input poly bridges nested one above the other (B, AN, A, BN), the B and AN li1 drops in the middle gap, the A and BN pads on their right legs with met1 pins on the fourth track, the phi2 pads, the BOOT/BOOTB risers, the x strap on met1 on the fourth track, the y strap on the phi3 track beside a phi3 bar segment, and the met1 phi0/phi2 bars.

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
| tt_025C_1v80 | pass | 25 MHz | 1.7922 V | -0.1335 V | 2.5282-2.6921 V | 3.788+-0.708+13.101 = 16.182 fJ | 2.5374 V (X2, gb off) |
| ss_100C_1v80 | FAIL | none | 1.7467 V | -0.0833 V | 2.3923-2.6332 V | 4.627+-0.658+12.329 = 16.298 fJ | 2.4856 V (X2, gb off) |
| ss_100C_1v60 | FAIL | none | 0.0611 V | 0.5452 V | 0.1658-1.1083 V | 1.593+-0.324+1.803 = 3.072 fJ | 1.6893 V (X6, gs on) |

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
| tt_025C_1v80 | function | pass | fails from l1 | not run (fails below) | not run (fails below) | not run (fails below) |
| ss_100C_1v80 | function | fails from l1 | not run (fails below) | not run (fails below) | not run (fails below) | not run (fails below) |

Stages of the `function` bench at 25 MHz (OUT high min / low max mid phi0-plateau; bootstrap node of the side delivering '1': precharge when phi0 starts rising, peak on the plateau; energy per cycle phi0+phi2+phi3):

| stage | role | tt_025C_1v80: high / low, precharge / peak, energy | ss_100C_1v80: high / low, precharge / peak, energy |
|---|---|---|---|
| d0_0 | driver | 1.791 / -0.160 V, 0.959 / 2.545 V, 7.6-2.4+7.1 = 12.3 fJ | 1.776 / -0.114 V, 0.902 / 2.465 V, 8.1-2.4+6.7 = 12.5 fJ |
| d0_1 | driver | 1.797 / -0.049 V, 0.935 / 2.520 V, 6.2-2.4+6.9 = 10.6 fJ | 1.772 / -0.027 V, 0.856 / 2.401 V, 6.7-2.4+6.3 = 10.6 fJ |
| d1_0 | driver | 1.791 / -0.154 V, 0.959 / 2.545 V, 7.9-2.6+9.0 = 14.2 fJ | 1.776 / -0.107 V, 0.902 / 2.465 V, 8.4-2.6+8.5 = 14.3 fJ |
| d1_1 | driver | 1.795 / -0.078 V, 0.934 / 2.519 V, 6.3-2.6+8.6 = 12.3 fJ | 1.768 / -0.031 V, 0.855 / 2.401 V, 7.0-2.5+7.9 = 12.3 fJ |
| u0 | cell | 1.792 / -0.134 V, 0.898 / 2.528 V, 3.8-0.7+13.1 = 16.2 fJ | 1.747 / -0.083 V, 0.804 / 2.392 V, 4.6-0.7+12.3 = 16.3 fJ |
| l0 | load | 1.786 / -0.151 V, 0.929 / 2.511 V, 7.9-2.5+7.8 = 13.1 fJ | 1.657 / -0.100 V, 0.808 / 2.273 V, 8.9-2.5+6.6 = 13.0 fJ |
| l1 | load | 1.797 / -0.177 V, 0.925 / 2.508 V, 6.3-2.5+7.7 = 11.5 fJ | **FAIL** 1.506 / -0.121 V, 0.757 / 2.074 V, 7.2-2.3+6.1 = 11.0 fJ |

## Gate oxide and device voltages (25 MHz bench, extracted netlist)

Rating of the 1.8 V devices: google/skywater-pdk, docs/rules/device-details/nfet_01v8_lvt/index.rst: "V_DS = 0 to 1.95V, V_GS = 0 to 1.95V, V_BS = +0.3 to -1.95V".
Each device's oxide is judged as the rating means it: Vgs and Vgd while the device conducts
(channel formed: gate above the lower of source/drain by more than the instance's own threshold,
ngspice's BSIM4 vth at that corner and moment, with its body effect), Vgb while it does not.
Magnitudes |Vg - Vx|; devices are the extracted netlist's, with their gate, drain and source nets.

| corner | Vgs on max | Vgd on max | Vgb off max | V_DS max | V_BS min / max |
|---|---|---|---|---|---|
| tt_025C_1v80 | 1.9104 V X6 (g phi2, d a_897_74, s BOOT) | 1.9103 V X6 (g phi2, d a_897_74, s BOOT) | 2.5374 V X2 (g BOOT, d phi0, s OUT) | 2.0854 V X1 (g BOOT, d OUT, s phi0) | -1.8040 V / 0.3722 V |
| ss_100C_1v80 | 1.9082 V X6 (g phi2, d a_897_74, s BOOT) | 1.9081 V X6 (g phi2, d a_897_74, s BOOT) | 2.4856 V X2 (g BOOT, d phi0, s OUT) | 2.0653 V X1 (g BOOT, d OUT, s phi0) | -1.8040 V / 0.3505 V |
| ss_100C_1v60 (reported only) | 1.6893 V X6 (g phi2, d a_897_74, s BOOT) | 1.6892 V X6 (g phi2, d a_897_74, s BOOT) | 1.4930 V X5 (g A, d phi3, s x) | 1.8007 V X1 (g BOOT, d OUT, s phi0) | -0.9745 V / 0.3450 V |

Beyond the rating:

- tt_025C_1v80:
  - Vgb off 2.5374 V, 0.59 V over 1.95 V: X2 (g BOOT, d phi0, s OUT), pair gb, at 777.7 ns, gate -0.0000 V from its threshold (0.744 V)
  - V_DS -2.0854 V, 0.14 V beyond 1.95 V: X1 (g BOOT, d OUT, s phi0), at 1060 ns
  - V_BS +0.3722 V, 0.07 V beyond +0.3 V: X0 (g AN, d a_1155_74, s phi3), pair bd, at 310.02 ns
- ss_100C_1v80:
  - Vgb off 2.4856 V, 0.54 V over 1.95 V: X2 (g BOOT, d phi0, s OUT), pair gb, at 852.7 ns, gate -0.0089 V from its threshold (0.710 V)
  - V_DS -2.0653 V, 0.12 V beyond 1.95 V: X1 (g BOOT, d OUT, s phi0), at 1060 ns
  - V_BS +0.3505 V, 0.05 V beyond +0.3 V: X0 (g AN, d a_1155_74, s phi3), pair bd, at 310.02 ns
- ss_100C_1v60:
  - V_BS +0.3450 V, 0.04 V beyond +0.3 V: X0 (g AN, d a_1155_74, s phi3), pair bd, at 350.06 ns

Not rated as oxide figures, stated so that no stress is left out (sign-off corners):

- tt_025C_1v80: gate to source/drain of a device while off (its gate-overlap oxide) up to 2.6921 V, X6 (g phi2, d a_897_74, s BOOT) pair gs; gate to bulk while conducting (the channel between them) up to 2.6928 V, X2 (g BOOT, d phi0, s OUT), its gate +0.1493 V from its threshold
- ss_100C_1v80: gate to source/drain of a device while off (its gate-overlap oxide) up to 2.6332 V, X6 (g phi2, d a_897_74, s BOOT) pair gs; gate to bulk while conducting (the channel between them) up to 2.6341 V, X2 (g BOOT, d phi0, s OUT), its gate +0.1249 V from its threshold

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
| tt_025C_1v80 | 8, 12, 16 | 2, 5, 10 | 0.023-0.071 ns | 11.625 ns | 0.000 ns |
| ss_100C_1v80 | 10, 14, 20 | 2, 5, 10 | 0.035-0.107 ns | 13.562 ns | 0.109 ns |

ss_100C_1v60 has no Liberty: at 1.6 V the bootstrap node precharges to about 0.8 V
and would need ~98 % bootstrap gain to pass a full level; the cell does not operate there.
