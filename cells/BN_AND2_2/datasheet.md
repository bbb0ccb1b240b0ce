# BN_AND2_2

BNCRL 2-input AND/NAND stage with 2x drive: OUT = A&B, OUTB = ~(A&B), latched on the cell's phi0; sized for 30 fF of wire plus one BN_BUF_1 input on each output (BN_AND2_1: 3 fF)

![layout](layout.png)

Size 15.18 x 2.72 um (33 unithd sites), area 41.29 um2.

Upper (nwell) half: the pass devices (M1A/B, M6A/B: 1.36/1.15 fingers, longer than BN_AND2_1's for more gate capacitance on BOOT/BOOTB) in the p-substrate notch at the two cell ends; the nwell stays as 0.84 um stubs at both cell edges and a 0.84 um strip under VPWR; between the pass strips, above the two control chains, run the input crossings (BN and AN poly bridges, A on met1 on the phi1 track, B on li1 along the top), the BOOT/BOOTB risers and the met1 power-clock bars.

## Pins

| pin | direction | phase | use |
|---|---|---|---|
| A | input | phi3 | signal |
| AN | input | phi3 | signal |
| B | input | phi3 | signal |
| BN | input | phi3 | signal |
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
| tt_025C_1v80 | pass | 50 MHz | 1.7981 V | 0.0616 V | 2.5456-2.7195 V | 8.305+-2.539+6.409 = 12.175 fJ | 2.723 V (X5, gb) |
| ss_100C_1v80 | pass | 35 MHz | 1.7944 V | 0.0484 V | 2.476-2.6917 V | 8.599+-2.478+6.299 = 12.42 fJ | 2.6956 V (X0, gb) |
| ss_100C_1v60 | FAIL | none | 1.2069 V | 0.0407 V | 1.7406-2.2746 V | 7.768+-1.926+3.655 = 9.497 fJ | 2.279 V (X0, gb) |

Swing: OUT/OUTB reach the levels above; the bench passes a '1' at >= 0.9 VDD and a '0' at
<= 0.1 VDD, sampled mid phi0-high, against the Verilog model run in Icarus.

Gate oxide: the bootstrap puts up to 2.723 V across a pass device's gate oxide; the
documented operating limit of nfet_01v8_lvt is 1.95 V (google/skywater-pdk, docs/rules/device-details/nfet_01v8_lvt/index.rst: "V_DS = 0 to 1.95V, V_GS = 0 to 1.95V, V_BS = +0.3 to -1.95V").
The cell exceeds it by 0.77 V: a reliability risk to be qualified, not hidden.

## Timing (Liberty, latch enabled by phi0)

| corner | phi0 ramps (ns) | loads (fF) | phi0->OUT rise delay | setup (worst input) | hold (worst input) |
|---|---|---|---|---|---|
| tt_025C_1v80 | 8, 12, 16 | 2, 5, 10 | 0.029-0.082 ns | 12.000 ns | 0.188 ns |
| ss_100C_1v80 | 10, 14, 20 | 2, 5, 10 | 0.042-0.119 ns | 14.000 ns | 0.219 ns |

ss_100C_1v60 has no Liberty: at 1.6 V the bootstrap node precharges to about 0.8 V
and would need ~98 % bootstrap gain to pass a full level; the cell does not operate there.
