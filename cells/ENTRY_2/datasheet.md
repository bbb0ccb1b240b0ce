# ENTRY_2

static D into the BNCRL pipeline, double output drive (ENTRY_1 with two-finger transmission gates and pull-downs): OUT/OUTB = the D latched at phi0's rise (and its complement), carried by the phi0 trapezoid, return-to-zero

![layout](layout.png)

Size 14.26 x 2.72 um (31 unithd sites), area 38.79 um2. Static CMOS (nfet_01v8, pfet_01v8_hvt) on the sc_hd row template.

Sampling: D is sampled by the cell's phi0 (the first BN stage's phi3): the latch is transparent while phi0 and phi1 are both low (phi0's low quarter) and closes as phi0 rises through the NOR threshold; phi1 keeps it closed through phi0's fall; setup and hold are given against phi0's 50 % rising point.

Outputs: two-finger transmission gates pass phi0 to the selected rail (adiabatic: the charge returns to phi0 as it falls); the other rail is held at VGND by a two-finger pull-down.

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
| tt_025C_1v80 | pass | 100 MHz | 1.7988 V | 0.0288 V | phi0 16.185 + phi1 1.511 + VPWR 44.146 = 61.842 fJ |
| ss_100C_1v80 | pass | 100 MHz | 1.7985 V | 0.0378 V | phi0 16.412 + phi1 1.523 + VPWR 43.594 = 61.529 fJ |
| ss_100C_1v60 | pass | none | 1.5984 V | 0.033 V | phi0 12.733 + phi1 1.209 + VPWR 29.985 = 43.926 fJ |

## Timing (Liberty)

- tt_025C_1v80: clock ramps 8, 12, 16 ns, loads 2, 5, 10 fF
  - D vs phi0 rising: setup rise [3.75, 5.25, 6.875] / fall [3.9375, 5.4375, 7.0] ns, hold rise [-2.0, -2.4375, -2.875] / fall [-2.1875, -2.71875, -3.25] ns (per clock ramp, bisected on the extracted netlist by `make search`, checked at its boundary by the build)
  - OUT rise 0.112-0.260 ns
  - OUTB rise 0.090-0.245 ns
- ss_100C_1v80: clock ramps 10, 14, 20 ns, loads 2, 5, 10 fF
  - D vs phi0 rising: setup rise [4.6875, 6.34375, 8.75] / fall [4.921875, 6.453125, 9.375] ns, hold rise [-2.5, -2.953125, -3.59375] / fall [-2.734375, -3.28125, -4.0625] ns (per clock ramp, bisected on the extracted netlist by `make search`, checked at its boundary by the build)
  - OUT rise 0.186-0.431 ns
  - OUTB rise 0.154-0.402 ns
