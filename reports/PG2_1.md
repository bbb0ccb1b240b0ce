# PG2_1 sign-off

| check | result |
|---|---|
| Magic drc(full), cell between two kit taps | 0 errors |
| Magic drc(full), all-with-all abutment array | 0 errors |
| kit KLayout deck (feol, beol, offgrid) | 0 errors |
| netgen LVS vs schematic written from the circuit | match |
| function vs Verilog, extracted R+C, tt_025C_1v80, 25 MHz | PASS; '1' min 1.7973 V, '0' max 0.0001 V; fmax 70 MHz (`make search` to 100 MHz, checked at its boundary) |
| function vs Verilog, extracted R+C, ss_100C_1v80, 25 MHz | PASS; '1' min 1.7904 V, '0' max 0.0001 V; fmax 50 MHz (`make search` to 100 MHz, checked at its boundary) |
| function vs Verilog, extracted R+C, ss_100C_1v60, 25 MHz (reported only) | PASS; '1' min 1.5764 V, '0' max 0.0002 V; fmax none (`make search` to 100 MHz, checked at its boundary) |
| width | 11.5 um (25 sites) |
| area | 31.28 um2 |
| area vs sky130_fd_sc_hd__dlclkp_1 | 1.79x (17.52 um2) |
