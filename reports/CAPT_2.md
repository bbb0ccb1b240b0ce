# CAPT_2 sign-off

| check | result |
|---|---|
| Magic drc(full), cell between two kit taps | 0 errors |
| Magic drc(full), all-with-all abutment array | 0 errors |
| kit KLayout deck (feol, beol, offgrid) | 0 errors |
| netgen LVS vs schematic written from the circuit | match |
| function vs Verilog, extracted R+C, tt_025C_1v80, 25 MHz | PASS; '1' min 1.8 V, '0' max 0.0 V; fmax 100 MHz (`make search` to 100 MHz, checked at its boundary) |
| function vs Verilog, extracted R+C, ss_100C_1v80, 25 MHz | PASS; '1' min 1.8 V, '0' max 0.0 V; fmax 100 MHz (`make search` to 100 MHz, checked at its boundary) |
| function vs Verilog, extracted R+C, ss_100C_1v60, 25 MHz (reported only) | PASS; '1' min 1.6 V, '0' max 0.0 V; fmax none (`make search` to 100 MHz, checked at its boundary) |
| width | 7.82 um (17 sites) |
| area | 21.27 um2 |
| area vs sky130_fd_sc_hd__dlxtp_1 | 1.42x (15.01 um2) |
