# BN_BUF_2 sign-off

| check | result |
|---|---|
| Magic drc(full), cell between two kit taps | 0 errors |
| Magic drc(full), 3-row abutment array | 0 errors |
| kit KLayout deck (feol, beol, offgrid) | 0 errors |
| netgen LVS vs hand-written schematic | match |
| function vs Verilog, extracted R+C, tt_025C_1v80, 25 MHz | PASS; swing 1.7985 V; bootstrap peak 2.5492 V; fmax 70 MHz |
| function vs Verilog, extracted R+C, ss_100C_1v80, 25 MHz | PASS; swing 1.7957 V; bootstrap peak 2.4754 V; fmax 50 MHz |
| function vs Verilog, extracted R+C, ss_100C_1v60, 25 MHz (reported only) | FAIL; swing 1.2036 V; bootstrap peak 1.7327 V; fmax none |
| gate oxide, tt_025C_1v80, 25 MHz: Vgs on / Vgd on / Vgb off | 1.8230 V / 1.8230 V / 2.5442 V; over the 1.95 V rating: Vgb off (X7); all ratings: 3 figure(s) beyond |
| gate oxide, ss_100C_1v80, 25 MHz: Vgs on / Vgd on / Vgb off | 1.8277 V / 1.8277 V / 2.4793 V; over the 1.95 V rating: Vgb off (X3); all ratings: 2 figure(s) beyond |
| gate oxide, ss_100C_1v60, 25 MHz: Vgs on / Vgd on / Vgb off | 1.6292 V / 1.6292 V / 2.1978 V; over the 1.95 V rating: Vgb off (X3); all ratings: 1 figure(s) beyond |
| width | 11.04 um (24 sites) |
| area | 30.03 um2 |
| area vs sky130_fd_sc_hd__buf_2 | 6.00x (5.00 um2) |
| area vs sky130_fd_sc_hd__buf_2 + sky130_fd_sc_hd__dlxtp_1 | 1.50x (20.02 um2) |
