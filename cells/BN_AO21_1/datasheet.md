# BN_AO21_1

BNCRL AND-OR stage: OUT = (A&B)|C, OUTB = ~((A&B)|C), latched on the cell's phi0

![layout](layout.png)

Size 15.64 x 2.72 um (34 unithd sites), area 42.54 um2.

Upper (nwell) half: from the left: the BOOTB discharge (lower row only, at the edge), the 1.36-wide (A-B)||C BOOT precharge stack and the pass devices (M1A/B, M6A/B: 1.36/1.0 fingers) in the p-substrate notch, a second device row over the lower-half row (M7/M9, and the devices the lower row's BN, AN, CN gate lines form there on pb, 0.62 wide), and the BOOTB precharge ((AN||BN) then CN, 1.36 wide, full notch height); the nwell stays as 0.84 um stubs at both cell edges and a 0.84 um strip under VPWR; above the rows the input pads and met1 pins, the B and C poly bridges, the phi2 contact, CN, BOOTB and db on li1 along the top.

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
| tt_025C_1v80 | pass | 50 MHz | 1.7984 V | 0.0701 V | 2.5094-2.7422 V | 4.79+-0.895+9.318 = 13.212 fJ | 2.7489 V (X21, gb) |
| ss_100C_1v80 | pass | 35 MHz | 1.7952 V | 0.0574 V | 2.4498-2.7214 V | 4.832+-0.826+9.363 = 13.369 fJ | 2.7287 V (X21, gb) |
| ss_100C_1v60 | FAIL | none | 1.2351 V | 0.0501 V | 1.7819-2.3365 V | 4.324+-0.639+6.508 = 10.193 fJ | 2.3439 V (X21, gb) |

Swing: OUT/OUTB reach the levels above; the bench passes a '1' at >= 0.9 VDD and a '0' at
<= 0.1 VDD, sampled mid phi0-high, against the Verilog model run in Icarus.

Gate oxide: the bootstrap puts up to 2.7489 V across a pass device's gate oxide; the
documented operating limit of nfet_01v8_lvt is 1.95 V (google/skywater-pdk, docs/rules/device-details/nfet_01v8_lvt/index.rst: "V_DS = 0 to 1.95V, V_GS = 0 to 1.95V, V_BS = +0.3 to -1.95V").
The cell exceeds it by 0.80 V: a reliability risk to be qualified, not hidden.

## Timing (Liberty, latch enabled by phi0)

| corner | phi0 ramps (ns) | loads (fF) | phi0->OUT rise delay | setup (worst input) | hold (worst input) |
|---|---|---|---|---|---|
| tt_025C_1v80 | 8, 12, 16 | 2, 5, 10 | 0.022-0.062 ns | 11.625 ns | 0.188 ns |
| ss_100C_1v80 | 10, 14, 20 | 2, 5, 10 | 0.033-0.091 ns | 13.562 ns | 0.219 ns |

ss_100C_1v60 has no Liberty: at 1.6 V the bootstrap node precharges to about 0.8 V
and would need ~98 % bootstrap gain to pass a full level; the cell does not operate there.
