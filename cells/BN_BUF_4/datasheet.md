# BN_BUF_4

BNCRL buffer/inverter stage with 4x drive: OUT = IN, OUTB = INB, latched on the cell's phi0; sized for 40 fF of wire plus one BN_BUF_1 input on each output (BN_BUF_1: 3 fF)

![layout](layout.png)

Size 13.8 x 2.72 um (30 unithd sites), area 37.54 um2.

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

## Measured on the Magic-extracted netlist (R and C) between extracted stages, 24 pseudo-random cycles

| corner | 25 MHz | max frequency | OUT high (min) | OUT low (max) | bootstrap peak | energy/cycle phi0+phi2+phi3 | gate-oxide max (Vgs on, Vgd on, Vgb off) |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | FAIL | none | 1.7874 V | -0.095 V | 2.5263-2.6607 V | 17.893+-3.046+13.14 = 27.986 fJ | 2.529 V (X12, gb off) |
| ss_100C_1v80 | FAIL | none | 1.6401 V | -0.092 V | 2.3328-2.5975 V | 26.386+-2.921+11.701 = 35.167 fJ | 2.5018 V (X12, gb off) |
| ss_100C_1v60 | FAIL | none | 0.0367 V | 0.3279 V | 0.0898-1.0326 V | 10.38+-1.159+-1.216 = 8.005 fJ | 1.6415 V (X3, gs on) |

Swing: OUT/OUTB reach the levels above; the bench passes a '1' at >= 0.9 VDD and a '0' at
<= 0.1 VDD, sampled mid phi0-high, against the Verilog model run in Icarus, at every stage of the
chain around the cell (next section); the cell's own figures are in this table.

## In a chain of extracted stages

Every input reaches the cell through two extracted BN_BUF_1 stages and its outputs drive two more
(bench `function`); every stage carries its design load (here 40 fF of wire per rail, besides the next stage's inputs) and is judged alike, so a level that sinks from stage
to stage fails the cell. The buffer also runs as a chain of 16 stages of itself (bench `chain`).
The build runs 25 MHz, the committed fmax and the step above it; "(search)" is the verdict of
`make search` (`make search` on b1b0605, 2026-12-17), where the build did not run that bench.

| corner | bench | 25 MHz | 35 MHz | 50 MHz | 70 MHz | 100 MHz |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | function | pass | - | - | - | - |
| tt_025C_1v80 | chain | fails from u2 | not run (fails below) | not run (fails below) | not run (fails below) | not run (fails below) |
| ss_100C_1v80 | function | fails from l0 | not run (fails below) | not run (fails below) | not run (fails below) | not run (fails below) |
| ss_100C_1v80 | chain | fails from u1 | not run (fails below) | not run (fails below) | not run (fails below) | not run (fails below) |

Stages of the `function` bench at 25 MHz (OUT high min / low max mid phi0-plateau; bootstrap node of the side delivering '1': precharge when phi0 starts rising, peak on the plateau; energy per cycle phi0+phi2+phi3):

| stage | role | tt_025C_1v80: high / low, precharge / peak, energy | ss_100C_1v80: high / low, precharge / peak, energy |
|---|---|---|---|
| d0_0 | driver | 1.791 / -0.164 V, 0.959 / 2.545 V, 7.7-2.4+9.1 = 14.4 fJ | 1.776 / -0.121 V, 0.902 / 2.465 V, 8.2-2.4+8.6 = 14.5 fJ |
| d0_1 | driver | 1.783 / -0.152 V, 0.934 / 2.516 V, 8.0-2.5+8.9 = 14.4 fJ | 1.730 / -0.113 V, 0.855 / 2.388 V, 8.8-2.4+8.2 = 14.6 fJ |
| u0 | cell | 1.787 / -0.095 V, 0.919 / 2.526 V, 17.9-3.0+13.1 = 28.0 fJ | 1.640 / -0.092 V, 0.818 / 2.333 V, 26.4-2.9+11.7 = 35.2 fJ |
| l0 | load | 1.753 / -0.162 V, 0.878 / 2.433 V, 8.0-2.4+8.3 = 13.9 fJ | **FAIL** 1.217 / -0.110 V, 0.699 / 1.797 V, 9.6-2.2+6.5 = 13.8 fJ |
| l1 | load | 1.791 / -0.195 V, 0.891 / 2.458 V, 6.5-2.4+8.3 = 12.4 fJ | **FAIL** 0.544 / -0.141 V, 0.498 / 0.961 V, 7.7-1.9+4.4 = 10.3 fJ |

Stages of the `chain` bench at 25 MHz (OUT high min / low max mid phi0-plateau; bootstrap node of the side delivering '1': precharge when phi0 starts rising, peak on the plateau; energy per cycle phi0+phi2+phi3):

| stage | role | tt_025C_1v80: high / low, precharge / peak, energy | ss_100C_1v80: high / low, precharge / peak, energy |
|---|---|---|---|
| d0_0 | driver | 1.791 / -0.164 V, 0.959 / 2.545 V, 7.7-2.4+9.1 = 14.4 fJ | 1.776 / -0.121 V, 0.902 / 2.465 V, 8.2-2.4+8.6 = 14.5 fJ |
| d0_1 | driver | 1.783 / -0.152 V, 0.934 / 2.516 V, 8.0-2.5+8.9 = 14.4 fJ | 1.730 / -0.112 V, 0.855 / 2.388 V, 8.8-2.4+8.2 = 14.6 fJ |
| u0 | cell | 1.786 / -0.092 V, 0.919 / 2.526 V, 18.4-3.0+13.1 = 28.6 fJ | 1.635 / -0.089 V, 0.818 / 2.329 V, 27.1-2.9+11.7 = 35.9 fJ |
| u1 | cell | 1.746 / -0.090 V, 0.872 / 2.457 V, 20.9-2.8+12.5 = 30.6 fJ | **FAIL** 1.182 / -0.076 V, 0.700 / 1.808 V, 33.6-2.6+10.0 = 41.0 fJ |
| u2 | cell | **FAIL** 1.620 / -0.086 V, 0.828 / 2.325 V, 23.9-2.8+11.7 = 32.8 fJ | **FAIL** 0.210 / 0.118 V, 0.415 / 0.634 V, 29.1-2.1+7.0 = 34.0 fJ |
| u3 | cell | **FAIL** 1.256 / -0.077 V, 0.744 / 1.907 V, 27.6-2.6+10.5 = 35.5 fJ | **FAIL** -0.098 / 1.627 V, -0.010 / 0.007 V, 30.9-1.1-1.1 = 28.6 fJ |
| u4 | cell | **FAIL** 0.321 / 0.054 V, 0.503 / 0.819 V, 27.8-2.4+8.3 = 33.6 fJ | **FAIL** -0.095 / 1.582 V, 0.000 / 0.025 V, 25.7-1.3-3.5 = 20.9 fJ |
| u5 | cell | **FAIL** -0.093 / 1.790 V, -0.014 / 0.006 V, 28.2-1.5+0.5 = 27.1 fJ | **FAIL** 0.033 / 1.299 V, -0.001 / 0.029 V, 28.5-1.0-4.3 = 23.1 fJ |
| u6 | cell | **FAIL** -0.099 / 1.797 V, 0.000 / 0.030 V, 30.6-2.4-0.2 = 28.0 fJ | **FAIL** 0.033 / 0.651 V, 0.000 / 0.030 V, 21.4-1.6-4.6 = 15.3 fJ |
| u7 | cell | **FAIL** -0.071 / 1.797 V, 0.000 / 0.031 V, 17.9-1.8-1.9 = 14.2 fJ | **FAIL** 0.034 / 0.073 V, 0.012 / 0.028 V, 5.5-0.8-5.0 = -0.3 fJ |
| u8 | cell | **FAIL** -0.101 / 1.797 V, -0.009 / 0.011 V, 18.5-1.4-3.0 = 14.1 fJ | **FAIL** 0.040 / 0.059 V, 0.160 / 0.202 V, 5.5-0.2-5.1 = 0.2 fJ |
| u9 | cell | **FAIL** -0.097 / 1.798 V, 0.000 / 0.029 V, 15.4-1.7-2.6 = 11.2 fJ | **FAIL** 0.040 / 0.059 V, 0.161 / 0.202 V, 5.5-0.2-5.1 = 0.2 fJ |
| u10 | cell | **FAIL** -0.105 / 1.799 V, -0.009 / 0.011 V, 19.9-1.6-2.5 = 15.9 fJ | **FAIL** 0.040 / 0.059 V, 0.160 / 0.202 V, 5.5-0.2-5.1 = 0.2 fJ |
| u11 | cell | **FAIL** 0.037 / 1.799 V, 0.000 / 0.031 V, 18.4-1.7-2.3 = 14.5 fJ | **FAIL** 0.040 / 0.059 V, 0.161 / 0.202 V, 5.5-0.2-5.1 = 0.2 fJ |
| u12 | cell | **FAIL** -0.096 / 1.799 V, 0.000 / 0.030 V, 15.6-1.6-2.4 = 11.6 fJ | **FAIL** 0.041 / 0.059 V, 0.161 / 0.202 V, 5.5-0.2-5.1 = 0.2 fJ |
| u13 | cell | **FAIL** 0.028 / 1.799 V, 0.000 / 0.032 V, 13.6-1.8-2.2 = 9.5 fJ | **FAIL** 0.040 / 0.059 V, 0.161 / 0.202 V, 5.5-0.2-5.1 = 0.2 fJ |
| u14 | cell | **FAIL** -0.104 / 1.799 V, -0.007 / 0.013 V, 18.1-1.6-2.4 = 14.0 fJ | **FAIL** 0.040 / 0.059 V, 0.161 / 0.202 V, 5.5-0.2-5.1 = 0.2 fJ |
| u15 | cell | **FAIL** -0.104 / 1.799 V, 0.000 / 0.030 V, 16.1-1.7-2.3 = 12.1 fJ | **FAIL** 0.040 / 0.055 V, 0.161 / 0.202 V, 5.5-0.2-5.1 = 0.2 fJ |
| l0 | load | **FAIL** -0.177 / 1.799 V, 0.000 / 0.036 V, 6.6-1.6-1.9 = 3.1 fJ | **FAIL** 0.106 / 0.177 V, 0.189 / 0.247 V, 4.4-0.2-4.2 = -0.1 fJ |
| l1 | load | **FAIL** -0.053 / 1.800 V, 0.000 / 0.031 V, 5.3-1.5-1.8 = 2.0 fJ | **FAIL** 0.077 / 0.083 V, 0.182 / 0.221 V, 4.5-0.2-4.1 = 0.2 fJ |

![chain](chain.png)


## Gate oxide and device voltages (25 MHz bench, extracted netlist)

Rating of the 1.8 V devices: google/skywater-pdk, docs/rules/device-details/nfet_01v8_lvt/index.rst: "V_DS = 0 to 1.95V, V_GS = 0 to 1.95V, V_BS = +0.3 to -1.95V".
Each device's oxide is judged as the rating means it: Vgs and Vgd while the device conducts
(channel formed: gate above the lower of source/drain by more than the instance's own threshold,
ngspice's BSIM4 vth at that corner and moment, with its body effect), Vgb while it does not.
Magnitudes |Vg - Vx|; devices are the extracted netlist's, with their gate, drain and source nets.

| corner | Vgs on max | Vgd on max | Vgb off max | V_DS max | V_BS min / max |
|---|---|---|---|---|---|
| tt_025C_1v80 | 1.8544 V X3 (g phi2, d a_367_74, s BOOT) | 1.8544 V X1 (g phi2, d BOOT, s a_209_74) | 2.5290 V X12 (g BOOTB, d OUTB, s phi0) | 2.0871 V X11 (g phi2, d BOOTB, s a_2315_74) | -1.8017 V / 0.1780 V |
| ss_100C_1v80 | 1.8562 V X3 (g phi2, d a_367_74, s BOOT) | 1.8562 V X1 (g phi2, d BOOT, s a_209_74) | 2.5018 V X12 (g BOOTB, d OUTB, s phi0) | 2.0038 V X11 (g phi2, d BOOTB, s a_2315_74) | -1.8005 V / 0.1595 V |
| ss_100C_1v60 (reported only) | 1.6415 V X3 (g phi2, d a_367_74, s BOOT) | 1.6415 V X1 (g phi2, d BOOT, s a_209_74) | 1.4302 V X3 (g phi2, d a_367_74, s BOOT) | 1.7334 V X5 (g IN, d phi3, s a_367_74) | -0.8085 V / 0.1524 V |

Beyond the rating:

- tt_025C_1v80:
  - Vgb off 2.5290 V, 0.58 V over 1.95 V: X12 (g BOOTB, d OUTB, s phi0), pair gb, at 853.3 ns, gate -0.0007 V from its threshold (0.743 V)
  - V_DS +2.0871 V, 0.14 V beyond 1.95 V: X11 (g phi2, d BOOTB, s a_2315_74), at 740 ns
- ss_100C_1v80:
  - Vgb off 2.5018 V, 0.55 V over 1.95 V: X12 (g BOOTB, d OUTB, s phi0), pair gb, at 976.5 ns, gate -0.0003 V from its threshold (0.710 V)
  - V_DS +2.0038 V, 0.05 V beyond 1.95 V: X11 (g phi2, d BOOTB, s a_2315_74), at 735.5 ns
- ss_100C_1v60: none

Not rated as oxide figures, stated so that no stress is left out (sign-off corners):

- tt_025C_1v80: gate to source/drain of a device while off (its gate-overlap oxide) up to 2.6607 V, X3 (g phi2, d a_367_74, s BOOT) pair gs; gate to bulk while conducting (the channel between them) up to 2.6618 V, X2 (g BOOT, d phi0, s OUT), its gate +0.1195 V from its threshold
- ss_100C_1v80: gate to source/drain of a device while off (its gate-overlap oxide) up to 2.5975 V, X3 (g phi2, d a_367_74, s BOOT) pair gs; gate to bulk while conducting (the channel between them) up to 2.5988 V, X2 (g BOOT, d phi0, s OUT), its gate +0.0948 V from its threshold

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
| tt_025C_1v80 | 8, 12, 16 | 2, 5, 10 | 0.023-0.055 ns | 11.719 ns | 0.047 ns |
| ss_100C_1v80 | 10, 14, 20 | 2, 5, 10 | 0.035-0.084 ns | 13.672 ns | 0.055 ns |

ss_100C_1v60 has no Liberty: at 1.6 V the bootstrap node precharges to about 0.8 V
and would need ~98 % bootstrap gain to pass a full level; the cell does not operate there.
