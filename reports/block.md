# Block `yoboot_block`: the library routed with sc_hd cells (written by `python -m yoboot.block.run`)

A BNCRL pipeline of 13 stages (stage k on phase k mod 4, dual-rail nets between stages) beside sc_hd cells and kit taps; four power clocks PHI0..PHI3 on met2 stripes; 7 rows, die 101.58 x 29.92 um.

Placement density 42.5%: 706.9 um2 of cells (taps included, fill not) in a 1664.1 um2 core; our cells abut their neighbours directly (no padding sites).

| stage | cell | phi0 |
|---|---|---|
| 0 | ENTRY_1 | PHI0 |
| 1 | BN_AND2_1 | PHI1 |
| 2 | BN_AND2_2 | PHI2 |
| 3 | BN_AND3_1 | PHI3 |
| 4 | BN_AO21_1 | PHI0 |
| 5 | BN_BUF_1 | PHI1 |
| 6 | BN_BUF_2 | PHI2 |
| 7 | BN_BUF_4 | PHI3 |
| 8 | BN_MAJ3_1 | PHI0 |
| 9 | BN_XOR2_1 | PHI1 |
| 10 | BN_XOR2_2 | PHI2 |
| 11 | BN_XOR3_1 | PHI3 |
| 0 | ENTRY_2 | PHI0 |

| cell | count |
|---|---|
| BN_AND2_1 | 1 |
| BN_AND2_2 | 1 |
| BN_AND3_1 | 1 |
| BN_AO21_1 | 1 |
| BN_BUF_1 | 1 |
| BN_BUF_2 | 1 |
| BN_BUF_4 | 1 |
| BN_MAJ3_1 | 1 |
| BN_XOR2_1 | 1 |
| BN_XOR2_2 | 1 |
| BN_XOR3_1 | 1 |
| CAPTR_1 | 1 |
| CAPT_1 | 1 |
| CAPT_2 | 1 |
| ENTRY_1 | 1 |
| ENTRY_2 | 1 |
| PG2_1 | 1 |
| PG2_4 | 1 |
| sky130_fd_sc_hd__buf_2 | 1 |
| sky130_fd_sc_hd__dfxtp_1 | 1 |
| sky130_fd_sc_hd__fill_1 | 23 |
| sky130_fd_sc_hd__fill_2 | 19 |
| sky130_fd_sc_hd__fill_4 | 20 |
| sky130_fd_sc_hd__fill_8 | 78 |
| sky130_fd_sc_hd__nand2_1 | 1 |
| sky130_fd_sc_hd__tapvpwrvgnd_1 | 35 |

| check | result |
|---|---|
| OpenROAD detailed route | 0 violations |
| Magic drc(full) on the merged GDS | 0 |
| KLayout sky130A_mr.drc (feol, beol, offgrid) | 0 |
| netgen LVS, Magic extraction vs routed netlist | match |
| phase check on the extracted netlist | pass |
| OpenSTA tt_025C_1v80 | setup WNS -1.879 ns, hold WHS 1.067 ns |
| OpenSTA ss_100C_1v80 | setup WNS -3.928 ns, hold WHS 1.067 ns |

Timing is not met where a slack above is negative: each stage's Liberty setup time (against its phi0 rise) is longer than the one ramp between the launching and the capturing phase at the required frequency; the library's own two-stage check (views/sta_check) reports the same slack.

Run time: 120 s (views+netlist 110 s, openroad 0 s, merge 0 s, signoff 9 s, sta 1 s).
