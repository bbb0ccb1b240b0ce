# BN_AND2_1

BNCRL 2-input AND/NAND stage: OUT = A&B, OUTB = ~(A&B), latched on the cell's phi0

![layout](layout.png)

Size 14.72 x 2.72 um (32 unithd sites), area 40.04 um2.

Upper (nwell) half: the pass devices (M1A/B, M6A/B: 1.36/1.0 fingers) in the p-substrate notch at the two cell ends; the nwell stays as 0.84 um stubs at both cell edges and a 0.84 um strip under VPWR; between the pass strips, above the two control chains, run the input crossings (BN and AN poly bridges, A on met1 on the phi1 track, B on li1 along the top), the BOOT/BOOTB risers and the met1 power-clock bars.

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
| tt_025C_1v80 | pass | 50 MHz | 1.798 V | 0.0649 V | 2.5361-2.7136 V | 7.884+-2.543+5.401 = 10.741 fJ | 2.7168 V (X12, gb) |
| ss_100C_1v80 | pass | 35 MHz | 1.7941 V | 0.0525 V | 2.4661-2.6854 V | 8.153+-2.48+5.332 = 11.005 fJ | 2.6891 V (X12, gb) |
| ss_100C_1v60 | FAIL | none | 1.2104 V | 0.0445 V | 1.7387-2.2692 V | 7.342+-1.93+3.074 = 8.486 fJ | 2.2735 V (X15, gb) |

Swing: OUT/OUTB reach the levels above; the bench passes a '1' at >= 0.9 VDD and a '0' at
<= 0.1 VDD, sampled mid phi0-high, against the Verilog model run in Icarus.

Gate oxide: the bootstrap puts up to 2.7168 V across a pass device's gate oxide; the
documented operating limit of nfet_01v8_lvt is 1.95 V (google/skywater-pdk, docs/rules/device-details/nfet_01v8_lvt/index.rst: "V_DS = 0 to 1.95V, V_GS = 0 to 1.95V, V_BS = +0.3 to -1.95V").
The cell exceeds it by 0.77 V: a reliability risk to be qualified, not hidden.

## Timing (Liberty, latch enabled by phi0)

| corner | phi0 ramps (ns) | loads (fF) | phi0->OUT rise delay | setup (worst input) | hold (worst input) |
|---|---|---|---|---|---|
| tt_025C_1v80 | 8, 12, 16 | 2, 5, 10 | 0.025-0.071 ns | 12.000 ns | 0.188 ns |
| ss_100C_1v80 | 10, 14, 20 | 2, 5, 10 | 0.036-0.104 ns | 14.000 ns | 0.219 ns |

ss_100C_1v60 has no Liberty: at 1.6 V the bootstrap node precharges to about 0.8 V
and would need ~98 % bootstrap gain to pass a full level; the cell does not operate there.
