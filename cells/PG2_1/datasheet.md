# PG2_1

integrated clock gate for a BN stage group's phi2: GCLK = phi2 passed when the latched GATE is 1, held at VGND when 0

![layout](layout.png)

Size 11.5 x 2.72 um (25 unithd sites), area 31.28 um2. Static CMOS (nfet_01v8, pfet_01v8_hvt) on the sc_hd row template.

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
| tt_025C_1v80 | pass | 70 MHz | 1.7973 V | 0.0001 V | phi2 47.171 + phi3 0.22 + VPWR 36.407 = 83.799 fJ |
| ss_100C_1v80 | pass | 50 MHz | 1.7904 V | 0.0001 V | phi2 57.486 + phi3 0.243 + VPWR 36.08 = 93.808 fJ |
| ss_100C_1v60 | pass | none | 1.5764 V | 0.0002 V | phi2 57.31 + phi3 0.235 + VPWR 24.374 = 81.919 fJ |

## Timing (Liberty)

- tt_025C_1v80: clock ramps 8, 12, 16 ns, loads 20, 80, 160 fF
  - GATE vs phi2 rising: setup rise [2.0, 2.53125, 3.0] / fall [3.625, 5.15625, 6.875] ns, hold rise [-1.9375, -2.4375, -2.875] / fall [-2.0625, -2.625, -3.125] ns (per clock ramp, bisected on the extracted netlist by `make search`, checked at its boundary by the build)
  - GCLK rise 0.738-3.345 ns
- ss_100C_1v80: clock ramps 10, 14, 20 ns, loads 20, 80, 160 fF
  - GATE vs phi2 rising: setup rise [2.5, 2.953125, 3.59375] / fall [4.453125, 6.125, 8.4375] ns, hold rise [-2.421875, -2.84375, -3.4375] / fall [-2.578125, -3.171875, -3.90625] ns (per clock ramp, bisected on the extracted netlist by `make search`, checked at its boundary by the build)
  - GCLK rise 1.092-4.655 ns

## Gating a group of 8 BN stages (tt_025C_1v80, 25 MHz)

| phi2 of the group from | energy/cycle (group + gate) | stage outputs wrong |
|---|---|---|
| PG2_1, GATE = 1 | 160.41 fJ | 0 |
| PG2_1, GATE = 0 | 52.53 fJ | (stalled) |
| phi2 directly (no gate) | 108.16 fJ | 0 |

Saved while GATE is low: 107.88 fJ/cycle; the gate's own cost while passing: 52.25 fJ/cycle.
