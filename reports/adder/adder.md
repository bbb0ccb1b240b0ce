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
| 10 | 1740.6 | PASS | 1330.65 | - | - | - |
| 25 | 1385.99 | PASS | 978.04 | 2333.851 | PASS | 0.59 |
| 50 | 1327.26 | FAIL: 4 of 144 bits | 904.87 | 2337.923 | PASS | 0.57 |
| 75 | 1276.9 | FAIL: 23 of 144 bits | 894.39 | 2324.327 | PASS | 0.55 |
| 100 | 1198.3 | FAIL: 51 of 144 bits | 899.78 | 2328.81 | PASS | 0.51 |

BNCRL energy by source at each frequency (fJ per addition):

| MHz | clocks | VPWR | inputs |
|---|---|---|---|
| 10 | 353.01 | 1375.68 | 11.92 |
| 25 | 369.98 | 1004.19 | 11.82 |
| 50 | 413.56 | 901.24 | 12.46 |
| 75 | 433.06 | 832.53 | 11.3 |
| 100 | 440.26 | 747.34 | 10.7 |

**Function**: the extracted BNCRL adder adds every pair of the stream correctly at 10, 25 MHz and not at 50, 75, 100 MHz (wrong bits counted above; energies there are still reported, as the clocks and supplies drew them). What fails first is the ripple carry: a chain of up to eight BN_MAJ3_1 stages, each loaded by the next bit's BN_XOR3_1 and BN_MAJ3_1 inputs and the route between them (2.5-14 fF per rail). Where a carry rail must rise after the other rail was high in the cycle before, its bootstrap node precharges through two series control devices whose gates are themselves carry rails; when the phase is too short for that, the output falls short, the next stage precharges lower still and a few stages on a capture latch misses the bit. The carry chain alone (`python -m yoboot.adder.chain`, every carry flipping every cycle) shows it in a minute: [chain.md](chain.md). The cells' own benches (one stage between reference buffers, 3 fF) do not see this load.

VPWR feeds only the static interface cells (16 ENTRY_1, 9 CAPT_1, 4 PG2_1); the BN stages draw from the power clocks. With every PG2 holding its group idle the clocks' share falls and VPWR remains: the interface, not the BNCRL logic, sets the adder's floor. VPWR per addition rises as the frequency falls: ENTRY_1 and PG2_1 take the power clocks on static gate inputs, and a slower trapezoid ramp holds those gates longer between the rails (short-circuit current).

![energy per addition](energy.png)

BNCRL structure: operands enter skewed (bit k on stage k, a quarter cycle after bit k-1) through ENTRY_1 cells, bit 0 is BN_XOR2_1 + BN_AND2_1, bits 1-7 BN_XOR3_1 + BN_MAJ3_1, every sum and the carry out captured by CAPT_1; four PG2_1 gate the phase groups' phi2 from one enable (src/yoboot/adder/bncrl.py).

Equation 4 of the paper, recomputed from the extracted pass-gate capacitance and a simulated Vtn: [eq4.md](eq4.md).

BNCRL run time: total 1153 s (route+sign-off 248 s, ngspice 10MHz_en 232 s, ngspice 25MHz_en 210 s, ngspice 50MHz_en 233 s, ngspice 75MHz_en 213 s, ngspice 100MHz_en 187 s, ngspice 10MHz_idle 137 s, ngspice 25MHz_idle 131 s, ngspice 50MHz_idle 144 s, ngspice 75MHz_idle 132 s, ngspice 100MHz_idle 113 s). Static reference: 868 s.
