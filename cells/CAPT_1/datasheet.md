# CAPT_1

dual-rail capture latch: Q set by IN, cleared by INB (the OUT/OUTB of a BN stage), held statically

![layout](layout.png)

Size 6.9 x 2.72 um (15 unithd sites), area 18.77 um2. Static CMOS (nfet_01v8, pfet_01v8_hvt) on the sc_hd row template.

Capture: no clock: the BN stage's rails are the strobe. Q changes while IN or INB rises during the driving stage's phi0 and holds from then on; Liberty: latch with preset IN, clear INB.

Reset: none.

## Pins

| pin | direction | phase | use |
|---|---|---|---|
| IN | input | phi0 | signal |
| INB | input | phi0 | signal |
| Q | output | - | signal |
| VPWR | inout | - | power |
| VGND | inout | - | ground |
| VPB | inout | - | power |
| VNB | inout | - | ground |

## Function on the Magic-extracted netlist (R and C), 24 cycles against the Verilog model

| corner | 25 MHz | max frequency | '1' (min) | '0' (max) | energy/cycle |
|---|---|---|---|---|---|
| tt_025C_1v80 | pass | 100 MHz | 1.8 V | 0.0 V | VPWR 17.241 = 17.241 fJ |
| ss_100C_1v80 | pass | 100 MHz | 1.8 V | 0.0 V | VPWR 17.251 = 17.251 fJ |
| ss_100C_1v60 | pass | none | 1.6 V | 0.0 V | VPWR 12.467 = 12.467 fJ |

## Timing (Liberty)

- tt_025C_1v80: clock ramps 8, 12, 16 ns, loads 2, 5, 10 fF
  - Q rise 0.082-0.452 ns
- ss_100C_1v80: clock ramps 10, 14, 20 ns, loads 2, 5, 10 fF
  - Q rise 0.354-0.715 ns
