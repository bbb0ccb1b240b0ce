# BN_AND3_1

BNCRL 3-input AND/NAND stage: OUT = A&B&C, OUTB = ~(A&B&C), latched on the cell's phi0

![layout](layout.png)

Size 13.8 x 2.72 um (30 unithd sites), area 37.54 um2.

Upper (nwell) half: a second device row (the BOOTB precharge AN/BN/CN and the phi2 pair M7/M9, 0.62 wide) in the p-substrate notch above the lower-half row, gate lines shared with it; the pass devices (M1A/B, M6A/B: 1.36/1.0 fingers) and the 1.36-wide A-B-C precharge stack stand in the notch to its right; the nwell stays as 0.84 um stubs at both cell edges and a 0.84 um strip under VPWR; above the rows the input pads and met1 pins, the A-A' and B-B' poly bridges, the phi2 contact and BOOTB/db1 on li1 along the top.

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

## Measured on the Magic-extracted netlist (R and C), 24 pseudo-random cycles

| corner | 25 MHz | max frequency | OUT high (min) | OUT low (max) | bootstrap peak | energy/cycle phi0+phi2+phi3 | gate-oxide max |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | pass | 50 MHz | 1.7988 V | 0.0939 V | 2.52-2.7292 V | 4.112+-0.812+2.391 = 5.69 fJ | 2.7362 V (X15, gb) |
| ss_100C_1v80 | pass | 35 MHz | 1.795 V | 0.0809 V | 2.4486-2.7142 V | 4.158+-0.717+2.499 = 5.939 fJ | 2.722 V (X15, gb) |
| ss_100C_1v60 | FAIL | none | 1.1988 V | 0.0705 V | 1.7393-2.3223 V | 3.74+-0.56+1.811 = 4.991 fJ | 2.3299 V (X15, gb) |

Swing: OUT/OUTB reach the levels above; the bench passes a '1' at >= 0.9 VDD and a '0' at
<= 0.1 VDD, sampled mid phi0-high, against the Verilog model run in Icarus.

Gate oxide: the bootstrap puts up to 2.7362 V across a pass device's gate oxide; the
documented operating limit of nfet_01v8_lvt is 1.95 V (google/skywater-pdk, docs/rules/device-details/nfet_01v8_lvt/index.rst: "V_DS = 0 to 1.95V, V_GS = 0 to 1.95V, V_BS = +0.3 to -1.95V").
The cell exceeds it by 0.79 V: a reliability risk to be qualified, not hidden.

## Timing (Liberty, latch enabled by phi0)

| corner | phi0 ramps (ns) | loads (fF) | phi0->OUT rise delay | setup (worst input) | hold (worst input) |
|---|---|---|---|---|---|
| tt_025C_1v80 | 8, 12, 16 | 2, 5, 10 | 0.025-0.073 ns | 12.000 ns | 0.188 ns |
| ss_100C_1v80 | 10, 14, 20 | 2, 5, 10 | 0.037-0.106 ns | 14.000 ns | 0.219 ns |

ss_100C_1v60 has no Liberty: at 1.6 V the bootstrap node precharges to about 0.8 V
and would need ~98 % bootstrap gain to pass a full level; the cell does not operate there.
