# CAPTR_1

dual-rail capture latch with asynchronous active-low reset: Q set by IN, cleared by INB (the OUT/OUTB of a BN stage), held statically

![layout](layout.png)

Size 9.66 x 2.72 um (21 unithd sites), area 26.27 um2. Static CMOS (nfet_01v8, pfet_01v8_hvt) on the sc_hd row template.

Capture: no clock: the BN stage's rails are the strobe. Q changes while IN or INB rises during the driving stage's phi0 and holds from then on; Liberty: latch with preset IN, clear INB.

Reset: asynchronous, active low (RESET_B): forces Q = 0 and dominates IN/INB; Liberty: clear = INB | !RESET_B, recovery/removal not characterised.

## Pins

| pin | direction | phase | use |
|---|---|---|---|
| IN | input | phi0 | signal |
| INB | input | phi0 | signal |
| RESET_B | input | - | signal |
| Q | output | - | signal |
| VPWR | inout | - | power |
| VGND | inout | - | ground |
| VPB | inout | - | power |
| VNB | inout | - | ground |

## Function on the Magic-extracted netlist (R and C), 24 cycles against the Verilog model

| corner | 25 MHz | max frequency | '1' (min) | '0' (max) | energy/cycle |
|---|---|---|---|---|---|
| tt_025C_1v80 | pass | 100 MHz | 1.7999 V | 0.0012 V | VPWR 32.293 = 32.293 fJ |
| ss_100C_1v80 | pass | 100 MHz | 1.8 V | 0.0024 V | VPWR 32.172 = 32.172 fJ |
| ss_100C_1v60 | pass | none | 1.6 V | 0.0028 V | VPWR 24.147 = 24.147 fJ |

## Timing (Liberty)

- tt_025C_1v80: clock ramps 8, 12, 16 ns, loads 2, 5, 10 fF
  - Q rise 0.326-0.638 ns
- ss_100C_1v80: clock ramps 10, 14, 20 ns, loads 2, 5, 10 fF
  - Q rise 0.700-0.979 ns
