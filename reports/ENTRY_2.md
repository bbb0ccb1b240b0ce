# ENTRY_2 sign-off

| check | result |
|---|---|
| Magic drc(full), cell between two kit taps | 0 errors |
| Magic drc(full), all-with-all abutment array | 0 errors |
| kit KLayout deck (feol, beol, offgrid) | 0 errors |
| netgen LVS vs schematic written from the circuit | match |
| function vs Verilog, extracted R+C, tt_025C_1v80, 25 MHz | PASS; '1' min 1.7988 V, '0' max 0.0288 V; fmax 100 MHz (`make search` to 100 MHz, checked at its boundary) |
| function vs Verilog, extracted R+C, ss_100C_1v80, 25 MHz | PASS; '1' min 1.7985 V, '0' max 0.0378 V; fmax 100 MHz (`make search` to 100 MHz, checked at its boundary) |
| function vs Verilog, extracted R+C, ss_100C_1v60, 25 MHz (reported only) | PASS; '1' min 1.5984 V, '0' max 0.033 V; fmax none (`make search` to 100 MHz, checked at its boundary) |
| width | 14.26 um (31 sites) |
| area | 38.79 um2 |
| area vs sky130_fd_sc_hd__dlxtp_1 | 2.58x (15.01 um2) |
