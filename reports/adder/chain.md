# The adder's carry chain alone (`python -m yoboot.adder.chain`)

Written from the runs below, read off their output (issue 6: the adder adds at 10 MHz, not at 25 MHz and above).

**Bench** (`src/yoboot/adder/chain.py`): 8 carry cells in a ripple chain (bit j on stage j+1). Each
carry rail carries what the adder hangs on it: the next bit's BN_XOR3_1 C/CN and carry-cell C/CN
inputs, plus a routing capacitance per rail. c_0 comes from a reference stage (the library's extracted BN_BUF_1); a_j, b_j
are ideal phase-shaped pulses (ENTRY_1's transmission gates deliver full swing). Data: 2 unchecked
warm-up cycles, 8 cycles in which every bit propagates and c_0 toggles (every carry rail flips every
cycle, so each rail rises right after the other rail was high), 6 cycles of generate/kill at bit 1,
then LFSR data. Check: every carry and sum rail mid phi0-plateau at >= 90 % / <= 10 % of VDD (the
library's levels). About 1 min for 3 frequencies with 3 ngspice processes on an idle machine.

**Rail capacitance read from the routed adder** (`make adder` routing, Magic block extraction,
`chain.routed_wire`): c1..c8 = 5.45/4.17, 7.44/5.65, 7.39/4.55, 14.42/14.00, 3.84/2.48,
7.93/8.84, 4.79/5.29, 3.36/2.98 fF (true/complement); mean over c1..c7 6.9 fF, so the bench's
default is 7 fF per rail (`--wire routed` uses each rail's own value).

## After the extraction fix (current netlists)

The cells' R+C netlists no longer count couplings twice (reports/extraction.md). The same bench on
them, routed rail loads, tt (`python -m yoboot.adder.chain --freqs 25 35 50 --wire routed`):

| MHz | result | carry high min, bits 1..8 (V) | BOOT precharge min, bits 1..8 (V) | fJ per carry cell and cycle |
|---|---|---|---|---|
| 25 | PASS (0 of 704 rails wrong) | 1.80 on every bit | 0.87-0.91 | 26.8 |
| 35 | FAIL 74 carry + 74 sum | 1.80 1.78 1.65 1.33 0.47 0.10 0.12 0.12 | 0.88 0.84 0.81 0.72 0.52 -0.02 0.21 0.18 | 18.4 |
| 50 | FAIL 116 + 115 | 1.75 1.46 0.63 0.12 0.10 ... | 0.83 0.76 0.58 0.01 ... | 15.1 |

At ss_100C_1v80 (7 fF per rail, `--corner ss_100C_1v80 --wire 7`) the chain fails already at 25 MHz:
85 carry + 66 sum rails wrong, carry high 1.77 1.70 1.46 0.81 0.14 0.13 ... V along bits 1..6, carry-cell
precharge 0.82 0.79 0.73 0.58 0.14 ... V (rerun when c_0's reference stage became the library's extracted
BN_BUF_1, the chain bench's rule, instead of the schematic: 74 + 61 wrong and 1.80 1.77 1.67 1.39 0.64 V
before; at 35 MHz 120 + 111 then). The adder's 25 MHz result holds at tt only. The tt table above ran with
the schematic reference stage.

The routed adder (`make adder`) now adds every pair of its stream at 10 and 25 MHz and gets 4, 23
and 51 of 144 bits wrong at 50, 75 and 100 MHz (reports/adder/adder.md): its random operands seldom
make the long toggling propagate chains this bench forces. Above 25 MHz the carry cell's precharge
through two series control devices is what limits; the sizing estimates below (made on the old,
doubled netlists and on copies with the doubled capacitors dropped) put a carry cell good for
50 MHz at roughly 45-50 sites, which is not built.

The sections below were measured before the extraction fix, on netlists that counted every coupling
twice; they are kept for the record of how the fault was found.

## BN_MAJ3_1 extracted before the extraction fix

Carry high level (min over all checked cycles) per bit, and wrong rails of 704 checked (tt):

| wire | MHz | result | carry high min, bits 1..8 (V) | BOOT precharge min bits 1..4 (V) |
|---|---|---|---|---|
| routed | 25 | FAIL 100 carry + 95 sum | 1.77 1.56 0.98 0.17 0.06 0.10 0.09 0.09 | 0.90 0.84 0.70 0.28 |
| routed | 50 | FAIL 163 + 167 | 1.50 0.69 -0.12 ... | 0.82 0.62 0.04 |
| routed | 100 | FAIL 177 + 179 | 0.98 0.07 ... | 0.70 0.22 |
| 7 fF | 25 | FAIL 108 + 95 | 1.77 1.57 1.03 0.17 0.07 ... | 0.90 0.84 0.71 0.33 |
| 7 fF | 50 | FAIL 159 + 168 | 1.49 0.63 -0.13 ... | |
| 7 fF | 100 | FAIL 176 + 180 | 0.92 0.05 ... | |
| 2 fF | 25 | FAIL 105 + 86 | 1.79 1.69 1.42 0.76 0.14 ... | 0.91 0.86 0.79 0.62 |
| 7 fF, ss_100C_1v80 | 25 | FAIL 120 + 136 | 1.67 1.22 0.32 0.09 ... | 0.84 0.72 0.43 |

It fails where the adder fails, and harder: the adder's random operands rarely make a long
propagate chain with a toggling carry; here every bit propagates. The first stage (full-swing C
from the reference buffer) precharges BOOT to 0.90 V and delivers 1.77 V; each following stage
gets a slightly lower C, precharges lower and delivers less, and the levels collapse by bit 4.
Even 2 fF per rail fails, so the route is not the cause (as the denser placement showed).
Waveform of bit 2 at 25 MHz (2 fF): BOOT 0.86 V when phi0 starts, 2.26 V at the end of the ramp
(gain 0.78 of the 1.8 V ramp), OUT 1.58 V at the end of the ramp and 1.70 V mid-plateau.

The schematic BN_MAJ3_1 (no parasitics) passes the same chain at 7 fF, tt, 25 MHz (BOOT precharge
0.93 V, every carry 1.80 V).

## The extracted netlists count every coupling capacitance twice

In `build/ext/<CELL>.res.ext` (extresist), the capacitance Magic gives the rnodes of a net sums
exactly to that net's total coupling capacitance in `<CELL>.ext` (BN_MAJ3_1: p 2556.8 aF = 2556.8,
q 2112.8 = 2112.8, BOOT 1032.2 = 1032.2, phi0 2142.2 = 2142.2; BN_BUF_1: phi0 3430.6 = 3430.6, IN
2026.5 = 2026.5; BN_XOR3_1: BOOT 1052.3 = 1052.3), while the plain node capacitance to substrate is
much smaller (BN_MAJ3_1: p 60 aF, BOOT 433 aF). The `.pex.spice` then carries the coupling
capacitors *and* the same amount again as rnode capacitors to VNB: BOOT has 2.5 fF instead of
1.46 fF, p 4.7 fF instead of 2.6 fF. This is the "3.5-4.4x more substrate capacitance on BOOT"
seen before; src/yoboot/extract/ was not changed here (that question belongs to the extraction work).

With the rnode capacitors dropped from BN_MAJ3_1's and BN_XOR3_1's extracted netlists (each node
keeps its coupling capacitors and its plain substrate capacitance; scratch copies only):

| wire | MHz | result | carry high min, bits 1..8 (V) |
|---|---|---|---|
| 3 fF | 25 | PASS | 1.80 (all) |
| 3 fF | 50 | FAIL | 1.76 1.53 0.89 0.16 ... |
| 3 fF | 100 | FAIL | 1.22 0.25 ... |
| 7 fF | 25 | PASS | 1.80 (all), BOOT precharge 0.88-0.91 V |
| 7 fF | 35 | FAIL | 1.80 1.76 1.62 1.20 0.27 ... |
| 7 fF | 50 | FAIL | 1.72 1.33 0.38 ... |

| routed | 25 | PASS | 1.80 (all, the 14 fF rail c4 included), BOOT precharge 0.87-0.91 V |

The routed adder itself, simulated as `make adder` does (same block extraction, same 16 operand
pairs, tt) but with the rnode capacitors dropped from every cell's extraction (scratch netlist):

| MHz | as reported (reports/adder/adder.md) | rnode capacitors dropped | energy fJ/addition (reported / dropped) |
|---|---|---|---|
| 10 | PASS | PASS (0 of 144) | 1711.4 / 1432.1 |
| 25 | FAIL: 3 of 144 bits | PASS (0 of 144) | 1375.9 / 1064.1 |
| 50 | FAIL: 21 | FAIL: 4 | 1287.2 / 987.3 |
| 75 | FAIL: 53 | FAIL: 23 | 1161.0 / 942.0 |
| 100 | FAIL: 62 | FAIL: 52 | 1133.9 / 870.1 |

So the 25 MHz failure of the extracted adder comes from the double-counted capacitance on the
bootstrap nodes; the carry chain's real limit is between 25 and 35 MHz (the cells' own fmax is 35 MHz
at 3 fF), and 50/100 MHz need a stronger cell.

## What a stronger cell needs (device sizes edited in the extracted netlist, parasitics unchanged)

tt, current (double-counting) extraction; "pre" = the 10 phi3 precharge devices, "pass" = M1/M6
(W per finger, 2 fingers), "iso" = M2/M7, "C" = MPC/MQCN (gated by the carry). Energy: the carry
cells' own phase sources per cell and cycle (a failing chain switches less, so its figure is low).

| variant | 3 fF 25 | 3 fF 50 | 7 fF 25 | 7 fF 50 | fJ/cell/cycle (7 fF, 25) |
|---|---|---|---|---|---|
| as extracted | FAIL | FAIL | FAIL | FAIL | 17.0 |
| pre 1.04 | FAIL (bit 7) | FAIL | | | |
| pre drains on VPWR instead of phi3 | FAIL (as extracted) | FAIL | | | |
| iso 1.04 | FAIL (worse) | FAIL | | | |
| pre 1.04 + iso 1.04 | FAIL | FAIL | | | |
| pass L 1.15 / 1.30 | FAIL / FAIL | FAIL | | | |
| pass L 0.80 | | | FAIL | FAIL | |
| pass W 2.04 (= 3 fingers) | PASS | FAIL | FAIL (bit 6) | FAIL | 35.1 |
| pass W 2.04 L 0.67 / 0.80 | | | FAIL / FAIL | FAIL | |
| pass W 2.72 (= 4 fingers) | PASS | FAIL | | | |
| C only 2.08 | | | FAIL (8 rails) | | 31.2 |
| A/B only 2.08 | | | FAIL | | |
| C 1.56, A/B 1.04 | | | FAIL (14 rails) | | 31.5 |
| pre 2.08 | | | PASS | | 34.1 |
| pre 1.04 + pass W 2.04 | PASS | FAIL | PASS | FAIL | 40.4 |
| pre 1.56 + pass W 2.04 | PASS | FAIL (30 carry rails, bits 6-8) | | | |
| BOOT's rnode capacitance removed only | PASS | FAIL | | | 28.7 (3 fF) |

What matters is the bootstrap: how far BOOT precharges through the C-gated device in the phi3 ramp
(it follows the carry rail, a source follower) and how much of phi0's ramp reaches BOOT
(pass-gate capacitance against BOOT's parasitics). Precharging from VPWR changes nothing (the
gates, not the drains, limit), a wider isolation device adds junction to BOOT and is worse, and
shorter or longer pass devices alone do not help. On the current extraction, passing at 25 MHz with
7 fF takes the precharge network 4x wider, or 2x wider together with a third pass finger per output
(+70..+140 % energy per carry cell against the as-extracted figure, +30..+55 % against the corrected
extraction's passing 26.0 fJ). Neither fits the 32-site footprint: the precharge networks share
their poly lines with the discharge networks in two 0.52 rows that fill the notch, so 1.04 or
wider devices need their own full-height strip (like BN_AND3_1's precharge) or second fingers,
and a third pass finger per output adds ~2.8 um; the cell would be 45-50 sites, beyond the 15 um
latch-up reach of the sign-off array's two-cells-between-taps arrangement. Nothing passes the
chain at 50 MHz on the current extraction. With the rnode capacitors dropped (7 fF, 50 MHz, tt):
precharge 2.08 passes every carry (bit 8 at 1.74 V, 29.9 fJ/cell/cycle) but 2 sum rails (BN_XOR3_1,
four devices deep, becomes the limit); precharge 1.04 + pass W 2.04 fails 1 carry and 3 sum rails
(bit 8 at 1.46 V, 35.1 fJ).

Not done: no cell was changed, so no sign-off, no new adder run with a new cell; the adder runs
above use scratch netlists (build/exp in a scratch clone), not a committed flow.
