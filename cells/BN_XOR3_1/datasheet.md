# BN_XOR3_1

BNCRL 3-input XOR stage (adder sum): OUT = A^B^C, OUTB = ~(A^B^C), latched on the cell's phi0

![layout](layout.png)

Size 13.8 x 2.72 um (30 unithd sites), area 37.54 um2.

Upper (nwell) half: the U strip of the control tree (y/q/s-side selectors and M7, 0.52 wide in the notch, gates shared with the L strip below); the two pass pairs (M6A/B for OUTB, M1A/B for OUT: 1.36/1.0) in the notch on both sides of the isolation pair; the input pads (one per input) above the U strip and the met1 bar segments.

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
| tt_025C_1v80 | pass | 50 MHz | 1.7999 V | 0.0673 V | 2.5254-2.6209 V | 1.586+-0.135+15.893 = 17.344 fJ | 2.6226 V (X4, gb) |
| ss_100C_1v80 | pass | 35 MHz | 1.795 V | 0.0597 V | 2.4332-2.5677 V | 2.031+-0.126+15.878 = 17.783 fJ | 2.5696 V (X4, gb) |
| ss_100C_1v60 | FAIL | none | 1.0789 V | 0.0527 V | 1.6215-2.1175 V | 2.916+-0.077+11.071 = 13.91 fJ | 2.1202 V (X4, gb) |

Swing: OUT/OUTB reach the levels above; the bench passes a '1' at >= 0.9 VDD and a '0' at
<= 0.1 VDD, sampled mid phi0-high, against the Verilog model run in Icarus.

Gate oxide: the bootstrap puts up to 2.6226 V across a pass device's gate oxide; the
documented operating limit of nfet_01v8_lvt is 1.95 V (google/skywater-pdk, docs/rules/device-details/nfet_01v8_lvt/index.rst: "V_DS = 0 to 1.95V, V_GS = 0 to 1.95V, V_BS = +0.3 to -1.95V").
The cell exceeds it by 0.67 V: a reliability risk to be qualified, not hidden.

## Timing (Liberty, latch enabled by phi0)

| corner | phi0 ramps (ns) | loads (fF) | phi0->OUT rise delay | setup (worst input) | hold (worst input) |
|---|---|---|---|---|---|
| tt_025C_1v80 | 8, 12, 16 | 2, 5, 10 | 0.025-0.077 ns | 11.625 ns | 0.000 ns |
| ss_100C_1v80 | 10, 14, 20 | 2, 5, 10 | 0.037-0.118 ns | 13.562 ns | 0.000 ns |

ss_100C_1v60 has no Liberty: at 1.6 V the bootstrap node precharges to about 0.8 V
and would need ~98 % bootstrap gain to pass a full level; the cell does not operate there.
