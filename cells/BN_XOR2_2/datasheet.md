# BN_XOR2_2

BNCRL 2-input XOR stage with 2x drive: OUT = A^B, OUTB = ~(A^B), latched on the cell's phi0; sized for 30 fF of wire plus one BN_BUF_1 input on each output (BN_XOR2_1: 3 fF)

![layout](layout.png)

Size 14.72 x 2.72 um (32 unithd sites), area 40.04 um2.

Upper (nwell) half: the four pass fingers (M1A/B, M6A/B: 1.36/1.0, as BN_XOR2_1) in the p-substrate notch at the two cell ends; the A-, AN- and BN-gated selectors (0.94) rise from the lower-half strip into the notch, under the AN bridge and the phi2 pads; above the control strips, as BN_XOR2_1: the four input poly bridges nested one above the other (B, AN, A, BN), the B and AN li1 drops in the middle gap, the A and BN pads on their right legs with met1 pins on the fourth track, the phi2 pads, the BOOT/BOOTB risers, the x strap on met1 on the fourth track, the y strap on the phi3 track beside a phi3 bar segment, and the met1 phi0/phi2 bars.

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
| tt_025C_1v80 | pass | 25 MHz | 1.7919 V | -0.082 V | 2.5415-2.708 V | 9.143+-0.651+14.258 = 22.749 fJ | 2.5491 V (X0, gb off) |
| ss_100C_1v80 | FAIL | none | 1.6819 V | -0.0774 V | 2.398-2.6582 V | 14.405+-0.595+13.672 = 27.482 fJ | 2.4999 V (X4, gb off) |
| ss_100C_1v60 | FAIL | none | 0.0284 V | 0.293 V | 0.1463-1.1027 V | 3.283+-0.285+2.504 = 5.502 fJ | 1.6598 V (X6, gs on) |

Swing: OUT/OUTB reach the levels above; the bench passes a '1' at >= 0.9 VDD and a '0' at
<= 0.1 VDD, sampled mid phi0-high, against the Verilog model run in Icarus, at every stage of the
chain around the cell (next section); the cell's own figures are in this table.

## In a chain of extracted stages

Every input reaches the cell through two extracted BN_BUF_1 stages and its outputs drive two more
(bench `function`); every stage carries its design load (here 30 fF of wire per rail, besides the next stage's inputs) and is judged alike, so a level that sinks from stage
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
| d0_0 | driver | 1.791 / -0.160 V, 0.959 / 2.545 V, 7.6-2.4+7.1 = 12.3 fJ | 1.776 / -0.114 V, 0.902 / 2.465 V, 8.1-2.4+6.7 = 12.5 fJ |
| d0_1 | driver | 1.797 / -0.050 V, 0.935 / 2.519 V, 6.2-2.4+6.9 = 10.6 fJ | 1.771 / -0.031 V, 0.856 / 2.401 V, 6.7-2.4+6.3 = 10.7 fJ |
| d1_0 | driver | 1.791 / -0.155 V, 0.959 / 2.545 V, 7.9-2.6+9.0 = 14.2 fJ | 1.776 / -0.107 V, 0.902 / 2.465 V, 8.4-2.6+8.5 = 14.3 fJ |
| d1_1 | driver | 1.796 / -0.088 V, 0.934 / 2.519 V, 6.1-2.6+8.6 = 12.1 fJ | 1.770 / -0.043 V, 0.855 / 2.401 V, 6.9-2.5+7.9 = 12.2 fJ |
| u0 | cell | 1.792 / -0.082 V, 0.909 / 2.542 V, 9.1-0.7+14.3 = 22.7 fJ | 1.682 / -0.077 V, 0.817 / 2.398 V, 14.4-0.6+13.7 = 27.5 fJ |
| l0 | load | 1.757 / -0.149 V, 0.874 / 2.433 V, 8.1-2.5+7.3 = 12.9 fJ | **FAIL** 1.313 / -0.096 V, 0.710 / 1.876 V, 9.4-2.4+5.9 = 12.9 fJ |
| l1 | load | 1.789 / -0.177 V, 0.889 / 2.454 V, 6.4-2.5+7.3 = 11.2 fJ | **FAIL** 0.665 / -0.120 V, 0.532 / 1.104 V, 7.7-2.2+4.5 = 10.0 fJ |

## Gate oxide and device voltages (25 MHz bench, extracted netlist)

Rating of the 1.8 V devices: google/skywater-pdk, docs/rules/device-details/nfet_01v8_lvt/index.rst: "V_DS = 0 to 1.95V, V_GS = 0 to 1.95V, V_BS = +0.3 to -1.95V".
Each device's oxide is judged as the rating means it: Vgs and Vgd while the device conducts
(channel formed: gate above the lower of source/drain by more than the instance's own threshold,
ngspice's BSIM4 vth at that corner and moment, with its body effect), Vgb while it does not.
Magnitudes |Vg - Vx|; devices are the extracted netlist's, with their gate, drain and source nets.

| corner | Vgs on max | Vgd on max | Vgb off max | V_DS max | V_BS min / max |
|---|---|---|---|---|---|
| tt_025C_1v80 | 1.8655 V X6 (g phi2, d a_897_74, s BOOT) | 1.8654 V X6 (g phi2, d a_897_74, s BOOT) | 2.5491 V X0 (g BOOTB, d OUTB, s phi0) | 1.9166 V X1 (g BOOT, d OUT, s phi0) | -1.8065 V / 0.3161 V |
| ss_100C_1v80 | 1.8686 V X6 (g phi2, d a_897_74, s BOOT) | 1.8684 V X6 (g phi2, d a_897_74, s BOOT) | 2.4999 V X4 (g BOOT, d phi0, s OUT) | 1.9216 V X1 (g BOOT, d OUT, s phi0) | -1.8059 V / 0.2913 V |
| ss_100C_1v60 (reported only) | 1.6598 V X6 (g phi2, d a_897_74, s BOOT) | 1.6595 V X6 (g phi2, d a_897_74, s BOOT) | 1.4884 V X12 (g A, d phi3, s x) | 1.6081 V X12 (g A, d phi3, s x) | -0.9637 V / 0.2830 V |

Beyond the rating:

- tt_025C_1v80:
  - Vgb off 2.5491 V, 0.60 V over 1.95 V: X0 (g BOOTB, d OUTB, s phi0), pair gb, at 740 ns, gate -0.0002 V from its threshold (0.745 V)
  - V_BS +0.3161 V, 0.02 V beyond +0.3 V: X2 (g AN, d a_1167_74, s phi3), pair bd, at 790.02 ns
- ss_100C_1v80:
  - Vgb off 2.4999 V, 0.55 V over 1.95 V: X4 (g BOOT, d phi0, s OUT), pair gb, at 260.06 ns, gate -0.0011 V from its threshold (0.710 V)
- ss_100C_1v60: none

Not rated as oxide figures, stated so that no stress is left out (sign-off corners):

- tt_025C_1v80: gate to source/drain of a device while off (its gate-overlap oxide) up to 2.7080 V, X6 (g phi2, d a_897_74, s BOOT) pair gs; gate to bulk while conducting (the channel between them) up to 2.7093 V, X4 (g BOOT, d phi0, s OUT), its gate +0.1654 V from its threshold
- ss_100C_1v80: gate to source/drain of a device while off (its gate-overlap oxide) up to 2.6582 V, X6 (g phi2, d a_897_74, s BOOT) pair gs; gate to bulk while conducting (the channel between them) up to 2.6597 V, X4 (g BOOT, d phi0, s OUT), its gate +0.1500 V from its threshold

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
| tt_025C_1v80 | 8, 12, 16 | 2, 5, 10 | 0.023-0.068 ns | 11.625 ns | 0.047 ns |
| ss_100C_1v80 | 10, 14, 20 | 2, 5, 10 | 0.034-0.102 ns | 13.562 ns | 0.055 ns |

ss_100C_1v60 has no Liberty: at 1.6 V the bootstrap node precharges to about 0.8 V
and would need ~98 % bootstrap gain to pass a full level; the cell does not operate there.
