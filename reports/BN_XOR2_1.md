# BN_XOR2_1 sign-off

| check | result |
|---|---|
| Magic drc(full), cell between two kit taps | 0 errors |
| Magic drc(full), 3-row abutment array | 0 errors |
| kit KLayout deck (feol, beol, offgrid) | 0 errors |
| netgen LVS vs hand-written schematic | match |
| function vs Verilog, extracted R+C, tt_025C_1v80, 25 MHz | PASS; swing 1.7998 V; bootstrap peak 2.5492 V; fmax 50 MHz |
| function vs Verilog, extracted R+C, ss_100C_1v80, 25 MHz | PASS; swing 1.7995 V; bootstrap peak 2.4712 V; fmax 35 MHz |
| function vs Verilog, extracted R+C, ss_100C_1v60, 25 MHz (reported only) | FAIL; swing 1.2047 V; bootstrap peak 1.7662 V; fmax none |
| gate oxide, tt_025C_1v80, 25 MHz: Vgs on / Vgd on / Vgb off | 1.8616 V / 1.8618 V / 1.8084 V; over the 1.95 V rating: none; all ratings: 2 figure(s) beyond |
| gate oxide, ss_100C_1v80, 25 MHz: Vgs on / Vgd on / Vgb off | 1.8626 V / 1.8629 V / 2.4867 V; over the 1.95 V rating: Vgb off (X2); all ratings: 3 figure(s) beyond |
| gate oxide, ss_100C_1v60, 25 MHz: Vgs on / Vgd on / Vgb off | 1.6567 V / 1.6569 V / 2.2612 V; over the 1.95 V rating: Vgb off (X2); all ratings: 2 figure(s) beyond |
| width | 14.72 um (32 sites) |
| area | 40.04 um2 |
| area vs sky130_fd_sc_hd__xor2_1 | 4.57x (8.76 um2) |
| area vs sky130_fd_sc_hd__xor2_1 + sky130_fd_sc_hd__dlxtp_1 | 1.68x (23.77 um2) |
