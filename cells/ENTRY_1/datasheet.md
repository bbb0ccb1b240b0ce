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
| tt_025C_1v80 | pass | 100 MHz | 1.8 V | 0.0003 V | phi0 -0.266 + phi1 1.194 + VPWR 39.556 = 40.484 fJ |
| ss_100C_1v80 | pass | 100 MHz | 1.8 V | 0.0004 V | phi0 -0.119 + phi1 1.204 + VPWR 39.115 = 40.2 fJ |
| ss_100C_1v60 | pass | 25 MHz | 1.6 V | 0.0003 V | phi0 0.268 + phi1 0.948 + VPWR 26.487 = 27.703 fJ |

## Timing (Liberty)

- tt_025C_1v80: clock ramps 8, 12, 16 ns, loads 2, 5, 10 fF
  - D vs phi0 rising: setup rise [3.75, 5.625, 7.0] / fall [4.0, 5.625, 7.5] ns, hold rise [-1.75, -2.25, -2.5] / fall [-2.0, -2.25, -3.0] ns (per clock ramp, bisection on the extracted netlist)
  - OUT rise 0.151-0.428 ns
  - OUTB rise 0.131-0.419 ns
- ss_100C_1v80: clock ramps 10, 14, 20 ns, loads 2, 5, 10 fF
  - D vs phi0 rising: setup rise [5.0, 6.5625, 8.75] / fall [4.6875, 6.5625, 8.75] ns, hold rise [-2.1875, -2.625, -3.125] / fall [-2.5, -3.0625, -3.75] ns (per clock ramp, bisection on the extracted netlist)
  - OUT rise 0.250-0.699 ns
  - OUTB rise 0.218-0.678 ns
