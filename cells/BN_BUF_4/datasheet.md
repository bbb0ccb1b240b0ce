# BN_BUF_4

BNCRL buffer/inverter stage with 4x drive: OUT = IN, OUTB = INB, latched on the cell's phi0; sized for 40 fF of wire plus one BN_BUF_1 input on each output (BN_BUF_1: 3 fF)

![layout](layout.png)

Size 13.34 x 2.72 um (29 unithd sites), area 36.28 um2.

Upper (nwell) half: the three-finger pass devices (M1A-C, M6A-C: 1.36/1.0 fingers) in one strip in a p-substrate notch, phi0 contacts shared between neighbouring fingers and between OUT and OUTB; the nwell stays as 0.84 um stubs at both cell edges (the sc_hd profile a neighbour sees) and a 0.84 um strip under VPWR (continuous along the row, tied to VPB by the row's taps); above the devices run the poly/li1 routing of BOOT, BOOTB, IN, INB and phi2 and the met1 power-clock bars.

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
| tt_025C_1v80 | pass | 50 MHz | 1.7974 V | 0.1018 V | 2.5608-2.6748 V | 8.806+-3.065+12.669 = 18.409 fJ | 2.6756 V (X8, gb) |
| ss_100C_1v80 | pass | 35 MHz | 1.7922 V | 0.0841 V | 2.4826-2.6317 V | 9.342+-3.02+12.124 = 18.447 fJ | 2.633 V (X8, gb) |
| ss_100C_1v60 | FAIL | none | 1.1656 V | 0.0722 V | 1.6978-2.2024 V | 8.656+-2.33+7.325 = 13.651 fJ | 2.2039 V (X8, gb) |

Swing: OUT/OUTB reach the levels above; the bench passes a '1' at >= 0.9 VDD and a '0' at
<= 0.1 VDD, sampled mid phi0-high, against the Verilog model run in Icarus.

Gate oxide: the bootstrap puts up to 2.6756 V across a pass device's gate oxide; the
documented operating limit of nfet_01v8_lvt is 1.95 V (google/skywater-pdk, docs/rules/device-details/nfet_01v8_lvt/index.rst: "V_DS = 0 to 1.95V, V_GS = 0 to 1.95V, V_BS = +0.3 to -1.95V").
The cell exceeds it by 0.73 V: a reliability risk to be qualified, not hidden.

## Timing (Liberty, latch enabled by phi0)

| corner | phi0 ramps (ns) | loads (fF) | phi0->OUT rise delay | setup (worst input) | hold (worst input) |
|---|---|---|---|---|---|
| tt_025C_1v80 | 8, 12, 16 | 2, 5, 10 | 0.023-0.055 ns | 12.000 ns | 0.188 ns |
| ss_100C_1v80 | 10, 14, 20 | 2, 5, 10 | 0.035-0.084 ns | 14.000 ns | 0.219 ns |

ss_100C_1v60 has no Liberty: at 1.6 V the bootstrap node precharges to about 0.8 V
and would need ~98 % bootstrap gain to pass a full level; the cell does not operate there.
