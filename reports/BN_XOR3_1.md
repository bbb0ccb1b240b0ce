# BN_XOR3_1 sign-off

| check | result |
|---|---|
| Magic drc(full), cell between two kit taps | 0 errors |
| Magic drc(full), all-with-all abutment array | 0 errors |
| kit KLayout deck (feol, beol, offgrid) | 0 errors |
| netgen LVS vs schematic written from the circuit | match |
| function vs Verilog between extracted stages (R+C), tt_025C_1v80, 25 MHz | PASS; swing 1.7765 V; bootstrap peak 2.481 V; fmax 35 MHz |
| function vs Verilog between extracted stages (R+C), ss_100C_1v80, 25 MHz | PASS; swing 1.6395 V; bootstrap peak 2.3177 V; fmax 25 MHz |
| function vs Verilog between extracted stages (R+C), ss_100C_1v60, 25 MHz (reported only) | FAIL (levels lost from d0_0); swing 0.3679 V; bootstrap peak 0.7919 V; fmax none |
| gate oxide, tt_025C_1v80, 25 MHz: Vgs on / Vgd on / Vgb off | 2.0243 V / 2.0243 V / 2.5427 V; over the 1.95 V rating: Vgs on (X10), Vgd on (X10), Vgb off (X4); all ratings: 4 figure(s) beyond |
| gate oxide, ss_100C_1v80, 25 MHz: Vgs on / Vgd on / Vgb off | 2.0403 V / 2.0403 V / 2.4990 V; over the 1.95 V rating: Vgs on (X10), Vgd on (X10), Vgb off (X0); all ratings: 4 figure(s) beyond |
| gate oxide, ss_100C_1v60, 25 MHz: Vgs on / Vgd on / Vgb off | 1.8184 V / 1.8184 V / 1.5911 V; over the 1.95 V rating: none; all ratings: 1 figure(s) beyond |
| width | 13.8 um (30 sites) |
| area | 37.54 um2 |
| area vs sky130_fd_sc_hd__xor3_1 | 1.58x (23.77 um2) |
| area vs sky130_fd_sc_hd__xor3_1 + sky130_fd_sc_hd__dlxtp_1 | 0.97x (38.79 um2) |
