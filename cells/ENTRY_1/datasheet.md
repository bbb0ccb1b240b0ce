# ENTRY_1

static D into the BNCRL pipeline: OUT/OUTB = the D latched at phi0's rise (and its complement), carried by the phi0 trapezoid, return-to-zero

![layout](layout.png)

Size 12.88 x 2.72 um (28 unithd sites), area 35.03 um2. Static CMOS (nfet_01v8, pfet_01v8_hvt) on the sc_hd row template.

Sampling: D is sampled by the cell's phi0 (the first BN stage's phi3): the latch is transparent while phi0 and phi1 are both low (phi0's low quarter) and closes as phi0 rises through the NOR threshold; phi1 keeps it closed through phi0's fall; setup and hold are given against phi0's 50 % rising point.

Outputs: transmission gates pass phi0 to the selected rail (adiabatic: the charge returns to phi0 as it falls); the other rail is held at VGND.

## Pins

| pin | direction | phase | use |
|---|---|---|---|
| D | input | - | signal |
| OUT | output | phi0 | signal |
| OUTB | output | phi0 | signal |
| phi0 | input | phi0 | clock |
| phi1 | input | phi1 | clock |
| VPWR | inout | - | power |
| VGND | inout | - | ground |
| VPB | inout | - | power |
| VNB | inout | - | ground |

## Function on the Magic-extracted netlist (R and C), 24 cycles against the Verilog model

| corner | 25 MHz | max frequency | '1' (min) | '0' (max) | energy/cycle |
|---|---|---|---|---|---|
| tt_025C_1v80 | pass | 100 MHz | 1.7977 V | 0.0501 V | phi0 17.229 + phi1 0.727 + VPWR 41.199 = 59.155 fJ |
| ss_100C_1v80 | pass | 100 MHz | 1.7971 V | 0.0657 V | phi0 17.548 + phi1 0.75 + VPWR 40.724 = 59.022 fJ |
| ss_100C_1v60 | pass | none | 1.597 V | 0.0598 V | phi0 13.732 + phi1 0.639 + VPWR 27.809 = 42.181 fJ |

## Timing (Liberty)

- tt_025C_1v80: clock ramps 8, 12, 16 ns, loads 2, 5, 10 fF
  - D vs phi0 rising: setup rise [3.875, 5.25, 6.875] / fall [3.875, 5.34375, 7.0] ns, hold rise [-1.9375, -2.4375, -2.875] / fall [-2.125, -2.625, -3.125] ns (per clock ramp, bisected on the extracted netlist by `make search`, checked at its boundary by the build)
  - OUT rise 0.152-0.429 ns
  - OUTB rise 0.125-0.412 ns
- ss_100C_1v80: clock ramps 10, 14, 20 ns, loads 2, 5, 10 fF
  - D vs phi0 rising: setup rise [4.6875, 6.34375, 8.75] / fall [4.765625, 6.34375, 8.59375] ns, hold rise [-2.421875, -2.953125, -3.59375] / fall [-2.65625, -3.171875, -3.90625] ns (per clock ramp, bisected on the extracted netlist by `make search`, checked at its boundary by the build)
  - OUT rise 0.248-0.702 ns
  - OUTB rise 0.208-0.668 ns
