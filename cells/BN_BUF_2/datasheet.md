# BN_BUF_2

BNCRL buffer/inverter stage with 2x drive: OUT = IN, OUTB = INB, latched on the cell's phi0; sized for 20 fF of wire plus one BN_BUF_1 input on each output (BN_BUF_1: 3 fF)

![layout](layout.png)

Size 11.04 x 2.72 um (24 unithd sites), area 30.03 um2.

Upper (nwell) half: the two pass devices (M1A/B, M6A/B: 1.36/1.0 fingers, as BN_BUF_1) in a p-substrate notch; the nwell stays as 0.84 um stubs at both cell edges (the sc_hd profile a neighbour sees) and a 0.84 um strip under VPWR (continuous along the row, tied to VPB by the row's taps); above the devices run the poly/li1 routing of BOOT, BOOTB, IN, INB and phi2 and the met1 power-clock bars.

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
| tt_025C_1v80 | pass | 70 MHz | 1.7985 V | 0.0632 V | 2.5492-2.666 V | 6.255+-2.407+9.057 = 12.905 fJ | 2.6665 V (X3, gb) |
| ss_100C_1v80 | pass | 50 MHz | 1.7957 V | 0.0501 V | 2.4754-2.6262 V | 6.636+-2.371+8.761 = 13.025 fJ | 2.627 V (X3, gb) |
| ss_100C_1v60 | FAIL | none | 1.2036 V | 0.0419 V | 1.7327-2.1968 V | 6.278+-1.834+5.342 = 9.786 fJ | 2.1978 V (X3, gb) |

Swing: OUT/OUTB reach the levels above; the bench passes a '1' at >= 0.9 VDD and a '0' at
<= 0.1 VDD, sampled mid phi0-high, against the Verilog model run in Icarus.

Gate oxide: the bootstrap puts up to 2.6665 V across a pass device's gate oxide; the
documented operating limit of nfet_01v8_lvt is 1.95 V (google/skywater-pdk, docs/rules/device-details/nfet_01v8_lvt/index.rst: "V_DS = 0 to 1.95V, V_GS = 0 to 1.95V, V_BS = +0.3 to -1.95V").
The cell exceeds it by 0.72 V: a reliability risk to be qualified, not hidden.

## Timing (Liberty, latch enabled by phi0)

| corner | phi0 ramps (ns) | loads (fF) | phi0->OUT rise delay | setup (worst input) | hold (worst input) |
|---|---|---|---|---|---|
| tt_025C_1v80 | 8, 12, 16 | 2, 5, 10 | 0.024-0.069 ns | 12.000 ns | 0.188 ns |
| ss_100C_1v80 | 10, 14, 20 | 2, 5, 10 | 0.036-0.104 ns | 14.000 ns | 0.219 ns |

ss_100C_1v60 has no Liberty: at 1.6 V the bootstrap node precharges to about 0.8 V
and would need ~98 % bootstrap gain to pass a full level; the cell does not operate there.
