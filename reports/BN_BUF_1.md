# BN_BUF_1 sign-off

| check | result |
|---|---|
| Magic drc(full), cell between two kit taps | 0 errors |
| Magic drc(full), 3-row abutment array | 0 errors |
| kit KLayout deck (feol, beol, offgrid) | 0 errors |
| netgen LVS vs hand-written schematic | match |
| function vs Verilog, extracted R+C, tt_025C_1v80, 25 MHz | PASS; swing 1.7982 V; bootstrap peak 2.539 V; fmax 50 MHz |
| function vs Verilog, extracted R+C, ss_100C_1v80, 25 MHz | PASS; swing 1.7931 V; bootstrap peak 2.4522 V; fmax 35 MHz |
| function vs Verilog, extracted R+C, ss_100C_1v60, 25 MHz (reported only) | FAIL; swing 1.1511 V; bootstrap peak 1.6719 V; fmax none |
| gate oxide, tt_025C_1v80, 25 MHz: Vgs on / Vgd on / Vgb off | 1.8551 V / 1.8551 V / 2.5414 V; over the 1.95 V rating: Vgb off (X3); all ratings: 3 figure(s) beyond |
| gate oxide, ss_100C_1v80, 25 MHz: Vgs on / Vgd on / Vgb off | 1.8574 V / 1.8574 V / 2.5108 V; over the 1.95 V rating: Vgb off (X7); all ratings: 2 figure(s) beyond |
| gate oxide, ss_100C_1v60, 25 MHz: Vgs on / Vgd on / Vgb off | 1.6539 V / 1.6539 V / 2.1718 V; over the 1.95 V rating: Vgb off (X3); all ratings: 1 figure(s) beyond |
| width | 11.04 um (24 sites) |
| area | 30.03 um2 |
| area vs sky130_fd_sc_hd__buf_1 | 8.00x (3.75 um2) |
| area vs sky130_fd_sc_hd__buf_1 + sky130_fd_sc_hd__dlxtp_1 | 1.60x (18.77 um2) |
