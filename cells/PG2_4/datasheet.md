# PG2_4

integrated clock gate for a BN stage group's phi2: GCLK = phi2 passed when the latched GATE is 1, held at VGND when 0

![layout](layout.png)

Size 13.34 x 2.72 um (29 unithd sites), area 36.28 um2. Static CMOS (nfet_01v8, pfet_01v8_hvt) on the sc_hd row template.

Sampling: GATE goes through a latch transparent while phi2 and phi3 are both low (phi2's low quarter); it is sampled as phi2 rises (setup/hold against phi2's 50 % rising point), so GCLK is never a partial pulse.

## Pins

| pin | direction | phase | use |
|---|---|---|---|
| GATE | input | - | signal |
| GCLK | output | phi2 | signal |
| phi2 | input | phi2 | clock |
| phi3 | input | phi3 | clock |
| VPWR | inout | - | power |
| VGND | inout | - | ground |
| VPB | inout | - | power |
| VNB | inout | - | ground |

## Function on the Magic-extracted netlist (R and C), 24 cycles against the Verilog model

| corner | 25 MHz | max frequency | '1' (min) | '0' (max) | energy/cycle |
|---|---|---|---|---|---|
| tt_025C_1v80 | pass | 70 MHz | 1.7966 V | 0.0004 V | phi2 180.7 + phi3 0.446 + VPWR 38.121 = 219.268 fJ |
| ss_100C_1v80 | pass | 50 MHz | 1.7893 V | 0.0005 V | phi2 218.932 + phi3 0.457 + VPWR 37.705 = 257.093 fJ |
| ss_100C_1v60 | pass | 25 MHz | 1.5751 V | 0.0005 V | phi2 218.015 + phi3 0.361 + VPWR 25.632 = 244.009 fJ |

## Timing (Liberty)

- tt_025C_1v80: clock ramps 8, 12, 16 ns, loads 80, 320, 640 fF
  - GATE vs phi2 rising: setup rise [2.0, 2.625, 3.0] / fall [3.75, 5.25, 7.0] ns, hold rise [-1.75, -2.25, -2.5] / fall [-2.0, -2.25, -3.0] ns (per clock ramp, bisection on the extracted netlist)
  - GCLK rise 0.647-3.363 ns
- ss_100C_1v80: clock ramps 10, 14, 20 ns, loads 80, 320, 640 fF
  - GATE vs phi2 rising: setup rise [2.5, 3.0625, 3.75] / fall [4.6875, 6.125, 8.75] ns, hold rise [-2.1875, -2.625, -3.125] / fall [-2.5, -3.0625, -3.75] ns (per clock ramp, bisection on the extracted netlist)
  - GCLK rise 0.983-4.664 ns

## Gating a group of 8 BN stages (tt_025C_1v80, 25 MHz)

| phi2 of the group from | energy/cycle (group + gate) | stage outputs wrong |
|---|---|---|
| PG2_4, GATE = 1 | 156.43 fJ | 0 |
| PG2_4, GATE = 0 | 41.9 fJ | (stalled) |
| phi2 directly (no gate) | 112.64 fJ | 0 |

Saved while GATE is low: 114.53 fJ/cycle; the gate's own cost while passing: 43.79 fJ/cycle.
