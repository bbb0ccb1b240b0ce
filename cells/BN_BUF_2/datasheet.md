# BN_BUF_2

BNCRL buffer/inverter stage with 2x drive: OUT = IN, OUTB = INB, latched on the cell's phi0; sized for 20 fF of wire plus one BN_BUF_1 input on each output (BN_BUF_1: 3 fF)

![layout](layout.png)

Size 11.5 x 2.72 um (25 unithd sites), area 31.28 um2.

Upper (nwell) half: the two pass devices (M1A/B, M6A/B: 1.36/1.0 fingers, as BN_BUF_1) in a p-substrate notch; the nwell stays as 0.84 um stubs at both cell edges (the sc_hd profile a neighbour sees) and a 0.84 um strip under VPWR (continuous along the row, tied to VPB by the row's taps); above the devices run the poly/li1 routing of BOOT, BOOTB, IN, INB and phi2 and the met1 power-clock bars.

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
| tt_025C_1v80 | FAIL | none | 1.7845 V | -0.1066 V | 2.5119-2.6508 V | 11.134+-2.437+9.346 = 18.043 fJ | 2.5142 V (X11, gb off) |
| ss_100C_1v80 | FAIL | none | 1.644 V | -0.1024 V | 2.3147-2.5895 V | 15.037+-2.346+8.391 = 21.081 fJ | 2.4912 V (X11, gb off) |
| ss_100C_1v60 | FAIL | none | 0.0473 V | 0.3084 V | 0.0917-1.0868 V | 6.915+-0.972+-1.184 = 4.759 fJ | 1.6158 V (X2, gs on) |

Swing: OUT/OUTB reach the levels above; the bench passes a '1' at >= 0.9 VDD and a '0' at
<= 0.1 VDD, sampled mid phi0-high, against the Verilog model run in Icarus, at every stage of the
chain around the cell (next section); the cell's own figures are in this table.

## In a chain of extracted stages

Every input reaches the cell through two extracted BN_BUF_1 stages and its outputs drive two more
(bench `function`); every stage carries its design load (here 20 fF of wire per rail, besides the next stage's inputs) and is judged alike, so a level that sinks from stage
to stage fails the cell. The buffer also runs as a chain of 16 stages of itself (bench `chain`).
The build runs 25 MHz, the committed fmax and the step above it; "(search)" is the verdict of
`make search` (`make search` on b1b0605, 2026-12-17), where the build did not run that bench.

| corner | bench | 25 MHz | 35 MHz | 50 MHz | 70 MHz | 100 MHz |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | function | pass | - | - | - | - |
| tt_025C_1v80 | chain | fails from u3 | not run (fails below) | not run (fails below) | not run (fails below) | not run (fails below) |
| ss_100C_1v80 | function | fails from l0 | not run (fails below) | not run (fails below) | not run (fails below) | not run (fails below) |
| ss_100C_1v80 | chain | fails from u1 | not run (fails below) | not run (fails below) | not run (fails below) | not run (fails below) |

Stages of the `function` bench at 25 MHz (OUT high min / low max mid phi0-plateau; bootstrap node of the side delivering '1': precharge when phi0 starts rising, peak on the plateau; energy per cycle phi0+phi2+phi3):

| stage | role | tt_025C_1v80: high / low, precharge / peak, energy | ss_100C_1v80: high / low, precharge / peak, energy |
|---|---|---|---|
| d0_0 | driver | 1.791 / -0.164 V, 0.959 / 2.545 V, 7.7-2.4+9.1 = 14.4 fJ | 1.776 / -0.121 V, 0.902 / 2.465 V, 8.2-2.4+8.6 = 14.5 fJ |
| d0_1 | driver | 1.787 / -0.161 V, 0.934 / 2.517 V, 7.6-2.5+8.9 = 14.0 fJ | 1.740 / -0.119 V, 0.855 / 2.392 V, 8.4-2.4+8.2 = 14.2 fJ |
| u0 | cell | 1.784 / -0.107 V, 0.947 / 2.512 V, 11.1-2.4+9.3 = 18.0 fJ | 1.644 / -0.102 V, 0.849 / 2.315 V, 15.0-2.3+8.4 = 21.1 fJ |
| l0 | load | 1.760 / -0.162 V, 0.885 / 2.445 V, 8.0-2.4+8.3 = 13.9 fJ | **FAIL** 1.290 / -0.112 V, 0.720 / 1.880 V, 9.5-2.3+6.6 = 13.8 fJ |
| l1 | load | 1.793 / -0.195 V, 0.898 / 2.469 V, 6.4-2.4+8.3 = 12.4 fJ | **FAIL** 0.702 / -0.141 V, 0.545 / 1.145 V, 7.7-1.9+4.9 = 10.7 fJ |

Stages of the `chain` bench at 25 MHz (OUT high min / low max mid phi0-plateau; bootstrap node of the side delivering '1': precharge when phi0 starts rising, peak on the plateau; energy per cycle phi0+phi2+phi3):

| stage | role | tt_025C_1v80: high / low, precharge / peak, energy | ss_100C_1v80: high / low, precharge / peak, energy |
|---|---|---|---|
| d0_0 | driver | 1.791 / -0.164 V, 0.959 / 2.545 V, 7.7-2.4+9.1 = 14.4 fJ | 1.776 / -0.121 V, 0.902 / 2.465 V, 8.2-2.4+8.6 = 14.5 fJ |
| d0_1 | driver | 1.787 / -0.161 V, 0.934 / 2.517 V, 7.6-2.5+8.9 = 14.0 fJ | 1.740 / -0.119 V, 0.855 / 2.392 V, 8.4-2.4+8.2 = 14.2 fJ |
| u0 | cell | 1.785 / -0.106 V, 0.947 / 2.512 V, 11.1-2.4+9.3 = 18.0 fJ | 1.644 / -0.101 V, 0.849 / 2.315 V, 15.1-2.3+8.4 = 21.1 fJ |
| u1 | cell | 1.749 / -0.103 V, 0.905 / 2.447 V, 12.2-2.3+8.9 = 18.8 fJ | **FAIL** 1.260 / -0.088 V, 0.745 / 1.874 V, 17.8-2.1+7.2 = 22.9 fJ |
| u2 | cell | 1.647 / -0.100 V, 0.866 / 2.333 V, 13.5-2.3+8.4 = 19.6 fJ | **FAIL** 0.400 / -0.041 V, 0.502 / 0.876 V, 17.9-1.8+4.9 = 21.0 fJ |
| u3 | cell | **FAIL** 1.365 / -0.090 V, 0.797 / 2.012 V, 15.0-2.2+7.6 = 20.4 fJ | **FAIL** -0.110 / 1.703 V, 0.028 / 0.019 V, 19.2-1.1-0.8 = 17.3 fJ |
| u4 | cell | **FAIL** 0.631 / -0.059 V, 0.610 / 1.173 V, 16.8-2.0+6.0 = 20.7 fJ | **FAIL** 0.010 / 1.745 V, 0.000 / 0.017 V, 10.2-1.4-2.1 = 6.7 fJ |
| u5 | cell | **FAIL** -0.062 / 0.714 V, 0.078 / 0.166 V, 11.5-1.6+3.3 = 13.3 fJ | **FAIL** 0.006 / 1.715 V, 0.000 / 0.006 V, 8.5-0.9-3.1 = 4.6 fJ |
| u6 | cell | **FAIL** -0.120 / 1.791 V, 0.001 / 0.002 V, 17.3-1.0-0.5 = 15.7 fJ | **FAIL** 0.036 / 1.649 V, 0.000 / -0.002 V, 14.4-0.8-3.5 = 10.1 fJ |
| u7 | cell | **FAIL** -0.108 / 1.797 V, 0.000 / 0.022 V, 9.6-1.7-1.1 = 6.8 fJ | **FAIL** 0.041 / 1.778 V, 0.000 / 0.021 V, 12.8-1.8-3.4 = 7.6 fJ |
| u8 | cell | **FAIL** -0.121 / 1.797 V, 0.000 / -0.011 V, 11.4-1.1-2.4 = 7.9 fJ | **FAIL** 0.037 / 1.790 V, 0.000 / 0.021 V, 10.7-1.7-3.3 = 5.6 fJ |
| u9 | cell | **FAIL** -0.123 / 1.798 V, 0.000 / 0.022 V, 11.3-1.4-2.2 = 7.7 fJ | **FAIL** 0.037 / 1.789 V, 0.000 / 0.020 V, 9.1-1.4-3.2 = 4.5 fJ |
| u10 | cell | **FAIL** -0.127 / 1.798 V, 0.000 / 0.011 V, 13.3-1.3-2.2 = 9.8 fJ | **FAIL** 0.037 / 1.779 V, 0.000 / 0.021 V, 9.6-1.1-3.2 = 5.3 fJ |
| u11 | cell | **FAIL** 0.045 / 1.798 V, 0.000 / 0.024 V, 11.7-1.4-2.0 = 8.3 fJ | **FAIL** 0.038 / 1.733 V, 0.000 / 0.021 V, 8.4-0.8-3.3 = 4.3 fJ |
| u12 | cell | **FAIL** -0.113 / 1.798 V, 0.000 / 0.011 V, 9.4-1.3-2.1 = 5.9 fJ | **FAIL** 0.038 / 1.518 V, 0.000 / 0.021 V, 6.5-0.8-3.3 = 2.4 fJ |
| u13 | cell | **FAIL** -0.122 / 1.799 V, 0.000 / -0.003 V, 9.5-1.7-2.3 = 5.5 fJ | **FAIL** 0.043 / 0.938 V, 0.000 / 0.021 V, 6.0-0.5-3.4 = 2.1 fJ |
| u14 | cell | **FAIL** -0.137 / 1.799 V, 0.000 / 0.006 V, 9.2-1.9-2.6 = 4.8 fJ | **FAIL** 0.038 / 0.091 V, 0.001 / 0.021 V, 5.7-0.4-3.7 = 1.6 fJ |
| u15 | cell | **FAIL** -0.123 / 1.799 V, 0.000 / 0.021 V, 8.6-1.9-2.9 = 3.8 fJ | **FAIL** 0.048 / 0.064 V, 0.206 / 0.215 V, 4.7-0.2-4.2 = 0.2 fJ |
| l0 | load | **FAIL** 0.128 / 1.798 V, 0.000 / 0.037 V, 6.8-1.9-2.5 = 2.4 fJ | **FAIL** 0.106 / 0.177 V, 0.189 / 0.247 V, 4.4-0.3-4.1 = -0.1 fJ |
| l1 | load | **FAIL** 0.024 / 1.800 V, 0.000 / 0.033 V, 5.2-2.0-3.1 = 0.2 fJ | **FAIL** 0.077 / 0.083 V, 0.182 / 0.221 V, 4.5-0.2-4.1 = 0.2 fJ |

![chain](chain.png)


## Gate oxide and device voltages (25 MHz bench, extracted netlist)

Rating of the 1.8 V devices: google/skywater-pdk, docs/rules/device-details/nfet_01v8_lvt/index.rst: "V_DS = 0 to 1.95V, V_GS = 0 to 1.95V, V_BS = +0.3 to -1.95V".
Each device's oxide is judged as the rating means it: Vgs and Vgd while the device conducts
(channel formed: gate above the lower of source/drain by more than the instance's own threshold,
ngspice's BSIM4 vth at that corner and moment, with its body effect), Vgb while it does not.
Magnitudes |Vg - Vx|; devices are the extracted netlist's, with their gate, drain and source nets.

| corner | Vgs on max | Vgd on max | Vgb off max | V_DS max | V_BS min / max |
|---|---|---|---|---|---|
| tt_025C_1v80 | 1.8228 V X2 (g phi2, d a_367_74, s BOOT) | 1.8228 V X0 (g phi2, d BOOT, s a_209_74) | 2.5142 V X11 (g BOOTB, d phi0, s OUTB) | 2.0517 V X8 (g phi2, d BOOTB, s a_1803_74) | -1.8015 V / 0.1767 V |
| ss_100C_1v80 | 1.8295 V X2 (g phi2, d a_367_74, s BOOT) | 1.8295 V X0 (g phi2, d BOOT, s a_209_74) | 2.4912 V X11 (g BOOTB, d phi0, s OUTB) | 1.9686 V X8 (g phi2, d BOOTB, s a_1803_74) | -1.8003 V / 0.1727 V |
| ss_100C_1v60 (reported only) | 1.6158 V X2 (g phi2, d a_367_74, s BOOT) | 1.6158 V X0 (g phi2, d BOOT, s a_209_74) | 1.4287 V X2 (g phi2, d a_367_74, s BOOT) | 1.7355 V X4 (g IN, d phi3, s a_367_74) | -0.8257 V / 0.1532 V |

Beyond the rating:

- tt_025C_1v80:
  - Vgb off 2.5142 V, 0.56 V over 1.95 V: X11 (g BOOTB, d phi0, s OUTB), pair gb, at 852.9 ns, gate -0.0130 V from its threshold (0.743 V)
  - V_DS +2.0517 V, 0.10 V beyond 1.95 V: X8 (g phi2, d BOOTB, s a_1803_74), at 732.1 ns
- ss_100C_1v80:
  - Vgb off 2.4912 V, 0.54 V over 1.95 V: X11 (g BOOTB, d phi0, s OUTB), pair gb, at 973.7 ns, gate -0.0009 V from its threshold (0.709 V)
  - V_DS +1.9686 V, 0.02 V beyond 1.95 V: X8 (g phi2, d BOOTB, s a_1803_74), at 733.3 ns
- ss_100C_1v60: none

Not rated as oxide figures, stated so that no stress is left out (sign-off corners):

- tt_025C_1v80: gate to source/drain of a device while off (its gate-overlap oxide) up to 2.6508 V, X2 (g phi2, d a_367_74, s BOOT) pair gs; gate to bulk while conducting (the channel between them) up to 2.6517 V, X9 (g BOOT, d phi0, s OUT), its gate +0.1106 V from its threshold
- ss_100C_1v80: gate to source/drain of a device while off (its gate-overlap oxide) up to 2.5895 V, X2 (g phi2, d a_367_74, s BOOT) pair gs; gate to bulk while conducting (the channel between them) up to 2.5905 V, X9 (g BOOT, d phi0, s OUT), its gate +0.0888 V from its threshold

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
| tt_025C_1v80 | 8, 12, 16 | 2, 5, 10 | 0.024-0.069 ns | 11.719 ns | 0.047 ns |
| ss_100C_1v80 | 10, 14, 20 | 2, 5, 10 | 0.036-0.104 ns | 13.672 ns | 0.055 ns |

ss_100C_1v60 has no Liberty: at 1.6 V the bootstrap node precharges to about 0.8 V
and would need ~98 % bootstrap gain to pass a full level; the cell does not operate there.
