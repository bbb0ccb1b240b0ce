# Proof block: pipelined 8-bit BNCRL adder against a static sc_hd adder (written by `python -m yoboot.adder.report`)

Both placed and routed by OpenROAD with kit taps, signed off, extracted (Magic, every capacitance; our cells with their own R+C extraction) and simulated by ngspice at tt, 1.8 V with the same 16 pseudo-random operand pairs (src/yoboot/adder/stream.py). Energy per addition integrates v*i of every source over whole cycles (power clocks, VPWR, operand drivers; charge returned to a clock counts against it).

| | BNCRL adder | static sc_hd adder |
|---|---|---|
| cell area (um2) | 1478 | 708 |
| die (um2) | 6397 | 3122 |
| transistors | 954 | 852 |
| latency (cycles) | 2.25 | 2 |
| DRC Magic / KLayout, LVS | 0 / 0, match | 0 / 0, match |

Energy per addition (fJ); "idle" is the BNCRL adder with every PG2 gate holding its group's phi2 low:

| MHz | BNCRL | BNCRL function | BNCRL idle | static | static function | BNCRL / static |
|---|---|---|---|---|---|---|
| 10 | 1711.41 | PASS | 1287.83 | - | - | - |
| 25 | 1375.88 | FAIL: 3 of 144 bits | 947.07 | 2199.347 | PASS | 0.63 |
| 50 | 1287.16 | FAIL: 21 of 144 bits | 860.78 | 2202.953 | PASS | 0.58 |
| 75 | 1161.0 | FAIL: 53 of 144 bits | 849.82 | 2184.932 | PASS | 0.53 |
| 100 | 1133.85 | FAIL: 62 of 144 bits | 855.67 | 2192.956 | PASS | 0.52 |

BNCRL energy by source at each frequency (fJ per addition):

| MHz | clocks | VPWR | inputs |
|---|---|---|---|
| 10 | 361.87 | 1337.13 | 12.42 |
| 25 | 386.82 | 976.88 | 12.18 |
| 50 | 416.78 | 858.85 | 11.52 |
| 75 | 433.97 | 716.04 | 10.99 |
| 100 | 447.34 | 674.51 | 12.0 |

**Function**: the extracted BNCRL adder adds every pair of the stream correctly at 10 MHz and not at 25, 50, 75, 100 MHz (wrong bits counted above; energies there are still reported, as the clocks and supplies drew them). What fails first is the ripple carry: a chain of up to eight BN_MAJ3_1 stages, each loaded by the next bit's BN_XOR3_1 and BN_MAJ3_1 inputs and the route between them. Where a carry rail must rise after the other rail was high in the cycle before, its bootstrap node precharges through two series control devices whose gates are themselves carry rails a little below VDD, too slowly for a 10 ns phase; the output falls short, the next stage precharges lower still, and a few stages on a capture latch misses the bit. The cells' own benches (one stage between reference buffers, 3 fF) do not see this load; BN_MAJ3_1's datasheet fmax (35 MHz at tt) is for that bench.

VPWR feeds only the static interface cells (16 ENTRY_1, 9 CAPT_1, 4 PG2_1); the BN stages draw from the power clocks. With every PG2 holding its group idle the clocks' share falls and VPWR remains: the interface, not the BNCRL logic, sets the adder's floor. VPWR per addition rises as the frequency falls: ENTRY_1 and PG2_1 take the power clocks on static gate inputs, and a slower trapezoid ramp holds those gates longer between the rails (short-circuit current).

![energy per addition](energy.png)

BNCRL structure: operands enter skewed (bit k on stage k, a quarter cycle after bit k-1) through ENTRY_1 cells, bit 0 is BN_XOR2_1 + BN_AND2_1, bits 1-7 BN_XOR3_1 + BN_MAJ3_1, every sum and the carry out captured by CAPT_1; four PG2_1 gate the phase groups' phi2 from one enable (src/yoboot/adder/bncrl.py).

Equation 4 of the paper, recomputed from the extracted pass-gate capacitance and a simulated Vtn: [eq4.md](eq4.md).

BNCRL run time: total 1212 s (route+sign-off 49 s, ngspice 10MHz_en 341 s, ngspice 25MHz_en 322 s, ngspice 50MHz_en 232 s, ngspice 75MHz_en 225 s, ngspice 100MHz_en 272 s, ngspice 10MHz_idle 192 s, ngspice 25MHz_idle 185 s, ngspice 50MHz_idle 170 s, ngspice 75MHz_idle 163 s, ngspice 100MHz_idle 141 s). Static reference: 893 s.
