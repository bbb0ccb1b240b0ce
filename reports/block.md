# Block `yoboot_block`: 11 cells of the library routed with sc_hd cells (written by `python -m yoboot.block.run`)

A BNCRL pipeline of 7 stages (stage k on phase k mod 4, dual-rail nets between stages) beside sc_hd cells and kit taps; four power clocks PHI0..PHI3 on met2 stripes; 6 rows, die 99.74 x 27.20 um.

| stage | cell | phi0 |
|---|---|---|
| 0 | BN_AND3_1 | PHI0 |
| 1 | BN_AO21_1 | PHI1 |
| 2 | BN_BUF_1 | PHI2 |
| 3 | BN_BUF_2 | PHI3 |
| 4 | BN_BUF_4 | PHI0 |
| 5 | BN_MAJ3_1 | PHI1 |
| 6 | BN_XOR3_1 | PHI2 |

**Not in this block** (6 of the library's 17 cells, left out because the detailed router did not finish blocks with them clean: their pin access): BN_AND2_1, BN_AND2_2, BN_XOR2_1, BN_XOR2_2, CAPTR_1, ENTRY_1.

**Not yet: the whole library.** Its block (17 cells) was stopped after 27 detailed-route iterations with 12 violations (31 min).

| cell | count |
|---|---|
| BN_AND3_1 | 1 |
| BN_AO21_1 | 1 |
| BN_BUF_1 | 1 |
| BN_BUF_2 | 1 |
| BN_BUF_4 | 1 |
| BN_MAJ3_1 | 1 |
| BN_XOR3_1 | 1 |
| CAPT_1 | 1 |
| CAPT_2 | 1 |
| PG2_1 | 1 |
| PG2_4 | 1 |
| sky130_fd_sc_hd__buf_2 | 1 |
| sky130_fd_sc_hd__dfxtp_1 | 1 |
| sky130_fd_sc_hd__fill_1 | 16 |
| sky130_fd_sc_hd__fill_2 | 23 |
| sky130_fd_sc_hd__fill_4 | 18 |
| sky130_fd_sc_hd__fill_8 | 80 |
| sky130_fd_sc_hd__nand2_1 | 1 |
| sky130_fd_sc_hd__tapvpwrvgnd_1 | 30 |

| check | result |
|---|---|
| OpenROAD detailed route | 0 violations |
| Magic drc(full) on the merged GDS | 0 |
| KLayout sky130A_mr.drc (feol, beol, offgrid) | 0 |
| netgen LVS, Magic extraction vs routed netlist | match |
| phase check on the extracted netlist | pass |
| OpenSTA tt_025C_1v80 | setup WNS -2.088 ns, hold WHS 1.065 ns |
| OpenSTA ss_100C_1v80 | setup WNS -4.143 ns, hold WHS 1.065 ns |

Timing is not met where a slack above is negative: each stage's Liberty setup time (against its phi0 rise) is longer than the one ramp between the launching and the capturing phase at the required frequency; the library's own two-stage check (views/sta_check) reports the same slack.

Run time: 115 s (views+netlist 64 s, openroad 40 s, merge 0 s, signoff 9 s, sta 2 s).
