# BN_BUF_1

BNCRL buffer/inverter stage: OUT = IN, OUTB = INB, latched on the cell's phi0

![layout](layout.png)

Size 11.04 x 2.72 um (24 unithd sites), area 30.03 um2.

Upper (nwell) half: the two pass devices (M1A/B, M6A/B: 1.36/1.0 fingers) in a p-substrate notch; the nwell stays as 0.84 um stubs at both cell edges (the sc_hd profile a neighbour sees) and a 0.84 um strip under VPWR (continuous along the row, tied to VPB by the row's taps); above the devices run the poly/li1 routing of BOOT, BOOTB, IN, INB and phi2 and the met1 power-clock bars.

## Pins

| pin | direction | phase | use |
|---|---|---|---|
| IN | input | phi3 | signal |
| INB | input | phi3 | signal |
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
| tt_025C_1v80 | pass | 50 MHz | 1.7982 V | 0.0646 V | 2.539-2.6551 V | 6.327+-2.452+8.526 = 12.401 fJ | 2.6555 V (X3, gb) |
| ss_100C_1v80 | pass | 35 MHz | 1.7931 V | 0.0526 V | 2.4522-2.6071 V | 6.752+-2.418+8.109 = 12.444 fJ | 2.6078 V (X3, gb) |
| ss_100C_1v60 | FAIL | none | 1.1511 V | 0.0438 V | 1.6719-2.171 V | 6.421+-1.87+4.835 = 9.386 fJ | 2.1718 V (X3, gb) |

Swing: OUT/OUTB reach the levels above; the bench passes a '1' at >= 0.9 VDD and a '0' at
<= 0.1 VDD, sampled mid phi0-high, against the Verilog model run in Icarus.

Gate oxide: the bootstrap puts up to 2.6555 V across a pass device's gate oxide; the
documented operating limit of nfet_01v8_lvt is 1.95 V (google/skywater-pdk, docs/rules/device-details/nfet_01v8_lvt/index.rst: "V_DS = 0 to 1.95V, V_GS = 0 to 1.95V, V_BS = +0.3 to -1.95V").
The cell exceeds it by 0.71 V: a reliability risk to be qualified, not hidden.

## Timing (Liberty, latch enabled by phi0)

| corner | phi0 ramps (ns) | loads (fF) | phi0->OUT rise delay | setup (worst input) | hold (worst input) |
|---|---|---|---|---|---|
| tt_025C_1v80 | 8, 12, 16 | 2, 5, 10 | 0.025-0.072 ns | 12.000 ns | 0.188 ns |
| ss_100C_1v80 | 10, 14, 20 | 2, 5, 10 | 0.038-0.111 ns | 14.000 ns | 0.219 ns |

ss_100C_1v60 has no Liberty: at 1.6 V the bootstrap node precharges to about 0.8 V
and would need ~98 % bootstrap gain to pass a full level; the cell does not operate there.
