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

## Measured on the Magic-extracted netlist (R and C) between extracted stages, 24 pseudo-random cycles

| corner | 25 MHz | max frequency | OUT high (min) | OUT low (max) | bootstrap peak | energy/cycle phi0+phi2+phi3 | gate-oxide max (Vgs on, Vgd on, Vgb off) |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | pass | 35 MHz | 1.7823 V | -0.0003 V | 2.4977-2.6789 V | 16.392+-0.257+15.126 = 31.262 fJ | 2.5224 V (X12, gb off) |
| ss_100C_1v80 | pass | 25 MHz | 1.684 V | 0.001 V | 2.3549-2.6352 V | 17.07+-0.248+14.891 = 31.714 fJ | 2.5038 V (X17, gb off) |
| ss_100C_1v60 | FAIL | none | 0.3203 V | 0.6587 V | 0.7989-2.0418 V | 8.925+-0.14+7.857 = 16.641 fJ | 2.0498 V (X0, gb off) |

Swing: OUT/OUTB reach the levels above; the bench passes a '1' at >= 0.9 VDD and a '0' at
<= 0.1 VDD, sampled mid phi0-high, against the Verilog model run in Icarus, at every stage of the
chain around the cell (next section); the cell's own figures are in this table.

## In a chain of extracted stages

Every input reaches the cell through two extracted BN_BUF_1 stages and its outputs drive two more
(bench `function`); every stage carries its design load (here 3 fF of wire per rail, besides the next stage's inputs) and is judged alike, so a level that sinks from stage
to stage fails the cell.
The build runs 25 MHz, the committed fmax and the step above it; "(search)" is the verdict of
`make search` (`make search` on 4494018, 2026-12-17), where the build did not run that bench.

| corner | bench | 25 MHz | 35 MHz | 50 MHz | 70 MHz | 100 MHz |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | function | pass | pass | fails from u0 | not run (fails below) | not run (fails below) |
| ss_100C_1v80 | function | pass | fails from u0 | not run (fails below) | not run (fails below) | not run (fails below) |

Stages of the `function` bench at 25 MHz (OUT high min / low max mid phi0-plateau; bootstrap node of the side delivering '1': precharge when phi0 starts rising, peak on the plateau; energy per cycle phi0+phi2+phi3):

| stage | role | tt_025C_1v80: high / low, precharge / peak, energy | ss_100C_1v80: high / low, precharge / peak, energy |
|---|---|---|---|
| d0_0 | driver | 1.787 / -0.001 V, 1.007 / 2.535 V, 22.2-3.2-2.4 = 16.5 fJ | 1.768 / -0.001 V, 0.964 / 2.467 V, 22.9-3.2-2.5 = 17.2 fJ |
| d0_1 | driver | 1.797 / -0.115 V, 1.004 / 2.539 V, 5.8-3.5-2.1 = 0.3 fJ | 1.789 / -0.103 V, 0.961 / 2.475 V, 6.6-3.4-2.1 = 1.1 fJ |
| d1_0 | driver | 1.787 / -0.001 V, 1.007 / 2.535 V, 21.2-3.2-2.4 = 15.5 fJ | 1.768 / -0.001 V, 0.964 / 2.467 V, 22.0-3.2-2.5 = 16.3 fJ |
| d1_1 | driver | 1.797 / -0.102 V, 1.004 / 2.539 V, 5.9-3.4-2.1 = 0.4 fJ | 1.789 / -0.101 V, 0.961 / 2.475 V, 6.7-3.4-2.1 = 1.2 fJ |
| d2_0 | driver | 1.787 / -0.001 V, 1.007 / 2.535 V, 18.1-3.5-2.3 = 12.2 fJ | 1.768 / -0.001 V, 0.964 / 2.467 V, 18.8-3.5-2.4 = 13.0 fJ |
| d2_1 | driver | 1.797 / -0.139 V, 1.004 / 2.540 V, 5.6-3.7-2.0 = -0.1 fJ | 1.790 / -0.122 V, 0.961 / 2.477 V, 6.3-3.6-2.1 = 0.6 fJ |
| u0 | cell | 1.782 / -0.000 V, 0.874 / 2.498 V, 16.4-0.3+15.1 = 31.3 fJ | 1.684 / 0.001 V, 0.791 / 2.355 V, 17.1-0.2+14.9 = 31.7 fJ |
| l0 | load | 1.785 / -0.001 V, 1.002 / 2.531 V, 20.6-4.0-1.8 = 14.8 fJ | 1.764 / -0.001 V, 0.956 / 2.460 V, 21.3-3.9-1.9 = 15.6 fJ |
| l1 | load | 1.796 / -0.193 V, 1.004 / 2.540 V, 5.6-3.8-2.0 = -0.2 fJ | 1.790 / -0.164 V, 0.961 / 2.477 V, 6.3-3.7-2.1 = 0.5 fJ |

## Gate oxide and device voltages (25 MHz bench, extracted netlist)

Rating of the 1.8 V devices: google/skywater-pdk, docs/rules/device-details/nfet_01v8_lvt/index.rst: "V_DS = 0 to 1.95V, V_GS = 0 to 1.95V, V_BS = +0.3 to -1.95V".
Each device's oxide is judged as the rating means it: Vgs and Vgd while the device conducts
(channel formed: gate above the lower of source/drain by more than the instance's own threshold,
ngspice's BSIM4 vth at that corner and moment, with its body effect), Vgb while it does not.
Magnitudes |Vg - Vx|; devices are the extracted netlist's, with their gate, drain and source nets.

| corner | Vgs on max | Vgd on max | Vgb off max | V_DS max | V_BS min / max |
|---|---|---|---|---|---|
| tt_025C_1v80 | 2.0105 V X25 (g phi2, d p, s BOOT) | 2.0105 V X25 (g phi2, d p, s BOOT) | 2.5224 V X12 (g BOOTB, d OUTB, s phi0) | 1.9807 V X23 (g AN, d phi3, s a_1045_242) | -1.8084 V / 0.3696 V |
| ss_100C_1v80 | 2.0259 V X25 (g phi2, d p, s BOOT) | 2.0259 V X25 (g phi2, d p, s BOOT) | 2.5038 V X17 (g BOOT, d phi0, s OUT) | 1.9664 V X23 (g AN, d phi3, s a_1045_242) | -1.8090 V / 0.3445 V |
| ss_100C_1v60 (reported only) | 1.8248 V X25 (g phi2, d p, s BOOT) | 1.8248 V X25 (g phi2, d p, s BOOT) | 2.0498 V X0 (g BOOTB, d phi0, s OUTB) | 1.7720 V X23 (g AN, d phi3, s a_1045_242) | -1.4718 V / 0.3048 V |

Every device (1.95 V rating; Vgs on / Vgd on / Vgb off / V_DS max, '-' where the device never conducts):

| device | tt_025C_1v80 | ss_100C_1v80 |
|---|---|---|
| X0 (g BOOTB, d phi0, s OUTB) | 1.05 / 1.05 / 2.52 / 1.81 | 1.01 / 1.01 / 2.49 / 1.82 |
| X1 (g C, d a_198_242, s p) | 1.80 / 1.80 / 1.79 / 1.28 | 1.80 / 1.80 / 1.79 / 1.28 |
| X2 (g CN, d q, s a_859_242) | 1.80 / 1.80 / 1.79 / 1.37 | 1.80 / 1.80 / 1.79 / 1.37 |
| X3 (g B, d p, s a_367_242) | 1.80 / 1.80 / 1.79 / 1.32 | 1.79 / 1.79 / 1.79 / 1.32 |
| X4 (g A, d VGND, s a_198_74) | 1.80 / 1.80 / 0.62 / 1.23 | 1.80 / 1.80 / 0.61 / 1.21 |
| X5 (g BN, d a_1045_74, s p) | 1.80 / 1.80 / 1.79 / 1.57 | 1.80 / 1.80 / 1.79 / 1.49 |
| X6 (g C, d a_198_74, s q) | 1.80 / 1.80 / 1.79 / 1.50 | 1.80 / 1.80 / 1.79 / 1.46 |
| X7 (g AN, d a_859_242, s phi3) | 0.07 / 0.72 / 1.79 / 1.80 | 0.11 / 0.75 / 1.79 / 1.80 |
| X8 (g A, d a_367_242, s phi3) | 0.07 / 0.76 / 1.79 / 1.80 | 0.11 / 0.79 / 1.79 / 1.80 |
| X9 (g A, d a_367_74, s VGND) | 1.80 / 1.80 / 0.62 / 1.25 | 1.80 / 1.80 / 0.61 / 1.24 |
| X10 (g AN, d VGND, s a_1045_74) | 1.80 / 1.80 / 0.61 / 1.25 | 1.80 / 1.80 / 0.62 / 1.24 |
| X11 (g BOOT, d OUT, s phi0) | 1.02 / 1.02 / 2.52 / 1.87 | 0.98 / 0.98 / 2.46 / 1.88 |
| X12 (g BOOTB, d OUTB, s phi0) | 1.05 / 1.05 / 2.52 / 1.81 | 1.01 / 1.01 / 2.49 / 1.82 |
| X13 (g BN, d a_859_242, s phi3) | 0.07 / 0.72 / 1.79 / 1.80 | 0.11 / 0.74 / 1.79 / 1.80 |
| X14 (g phi2, d BOOTB, s q) | 2.00 / 2.00 / 1.78 / 1.61 | 2.02 / 2.02 / 1.73 / 1.57 |
| X15 (g BN, d a_1045_242, s q) | 1.80 / 1.80 / 1.79 / 1.35 | 1.80 / 1.80 / 1.79 / 1.37 |
| X16 (g B, d q, s a_367_74) | 1.80 / 1.80 / 1.79 / 1.64 | 1.80 / 1.80 / 1.79 / 1.57 |
| X17 (g BOOT, d phi0, s OUT) | 1.02 / 1.02 / 2.52 / 1.87 | 0.98 / 0.98 / 2.50 / 1.88 |
| X18 (g CN, d p, s a_859_74) | 1.80 / 1.80 / 1.79 / 1.40 | 1.80 / 1.80 / 1.79 / 1.38 |
| X19 (g BN, d a_859_74, s VGND) | 1.80 / 1.80 / 0.61 / 1.26 | 1.80 / 1.80 / 0.62 / 1.25 |
| X20 (g B, d phi3, s a_198_242) | 0.77 / 0.07 / 1.79 / 1.80 | 0.80 / 0.11 / 1.79 / 1.80 |
| X21 (g B, d VGND, s a_198_74) | 1.80 / 1.80 / 0.61 / 1.23 | 1.80 / 1.80 / 0.62 / 1.21 |
| X22 (g A, d phi3, s a_198_242) | 0.77 / 0.07 / 1.80 / 1.80 | 0.80 / 0.11 / 1.79 / 1.80 |
| X23 (g AN, d phi3, s a_1045_242) | 0.77 / 0.07 / 1.79 / 1.98 | 0.80 / 0.11 / 1.79 / 1.97 |
| X24 (g AN, d a_859_74, s VGND) | 1.80 / 1.80 / 0.61 / 1.26 | 1.80 / 1.80 / 0.62 / 1.25 |
| X25 (g phi2, d p, s BOOT) | 2.01 / 2.01 / 1.74 / 1.53 | 2.03 / 2.03 / 1.74 / 1.49 |

Beyond the rating:

- tt_025C_1v80:
  - Vgs on 2.0105 V, 0.06 V over 1.95 V: X25 (g phi2, d p, s BOOT), pair gs, at 390 ns, gate +1.4207 V from its threshold (0.590 V)
  - Vgd on 2.0105 V, 0.06 V over 1.95 V: X25 (g phi2, d p, s BOOT), pair gd, at 390 ns, gate +1.4207 V from its threshold (0.590 V)
  - Vgb off 2.5224 V, 0.57 V over 1.95 V: X12 (g BOOTB, d OUTB, s phi0), pair gb, at 460 ns, gate -0.0300 V from its threshold (0.745 V)
  - V_DS +1.9807 V, 0.03 V beyond 1.95 V: X23 (g AN, d phi3, s a_1045_242), at 760 ns
  - V_BS +0.3696 V, 0.07 V beyond +0.3 V: X11 (g BOOT, d OUT, s phi0), pair bd, at 870.5 ns
- ss_100C_1v80:
  - Vgs on 2.0259 V, 0.08 V over 1.95 V: X25 (g phi2, d p, s BOOT), pair gs, at 390 ns, gate +1.4432 V from its threshold (0.583 V)
  - Vgd on 2.0259 V, 0.08 V over 1.95 V: X25 (g phi2, d p, s BOOT), pair gd, at 390 ns, gate +1.4432 V from its threshold (0.583 V)
  - Vgb off 2.5038 V, 0.55 V over 1.95 V: X17 (g BOOT, d phi0, s OUT), pair gb, at 540.06 ns, gate -0.0000 V from its threshold (0.711 V)
  - V_DS +1.9664 V, 0.02 V beyond 1.95 V: X23 (g AN, d phi3, s a_1045_242), at 560 ns
  - V_BS +0.3445 V, 0.04 V beyond +0.3 V: X11 (g BOOT, d OUT, s phi0), pair bd, at 870.5 ns
- ss_100C_1v60:
  - Vgb off 2.0498 V, 0.10 V over 1.95 V: X0 (g BOOTB, d phi0, s OUTB), pair gb, at 980.02 ns, gate -0.0959 V from its threshold (0.675 V)
  - V_BS +0.3048 V, 0.00 V beyond +0.3 V: X11 (g BOOT, d OUT, s phi0), pair bd, at 990.5 ns

Not rated as oxide figures, stated so that no stress is left out (sign-off corners):

- tt_025C_1v80: gate to source/drain of a device while off (its gate-overlap oxide) up to 2.6790 V, X14 (g phi2, d BOOTB, s q) pair gd; gate to bulk while conducting (the channel between them) up to 2.6868 V, X12 (g BOOTB, d OUTB, s phi0), its gate +0.1335 V from its threshold
- ss_100C_1v80: gate to source/drain of a device while off (its gate-overlap oxide) up to 2.6352 V, X14 (g phi2, d BOOTB, s q) pair gd; gate to bulk while conducting (the channel between them) up to 2.6438 V, X12 (g BOOTB, d OUTB, s phi0), its gate +0.1226 V from its threshold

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
