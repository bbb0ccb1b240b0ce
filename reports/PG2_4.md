# PG2_4 sign-off

| check | result |
|---|---|
| Magic drc(full), cell between two kit taps | 0 errors |
| Magic drc(full), all-with-all abutment array | 0 errors |
| kit KLayout deck (feol, beol, offgrid) | 0 errors |
| netgen LVS vs schematic written from the circuit | match |
| function vs Verilog, extracted R+C, tt_025C_1v80, 25 MHz | PASS; '1' min 1.7967 V, '0' max 0.0004 V; fmax 70 MHz (`make search` to 100 MHz, checked at its boundary) |
| function vs Verilog, extracted R+C, ss_100C_1v80, 25 MHz | PASS; '1' min 1.7895 V, '0' max 0.0005 V; fmax 50 MHz (`make search` to 100 MHz, checked at its boundary) |
| function vs Verilog, extracted R+C, ss_100C_1v60, 25 MHz (reported only) | PASS; '1' min 1.5754 V, '0' max 0.0005 V; fmax none (`make search` to 100 MHz, checked at its boundary) |
| width | 13.34 um (29 sites) |
| area | 36.28 um2 |
| area vs sky130_fd_sc_hd__dlclkp_4 | 1.71x (21.27 um2) |
