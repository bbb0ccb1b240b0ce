# BN_XOR2_2 sign-off

| check | result |
|---|---|
| Magic drc(full), cell between two kit taps | 0 errors |
| Magic drc(full), 3-row abutment array | 0 errors |
| kit KLayout deck (feol, beol, offgrid) | 0 errors |
| netgen LVS vs hand-written schematic | match |
| function vs Verilog, extracted R+C, tt_025C_1v80, 25 MHz | PASS; swing 1.7999 V; bootstrap peak 2.5627 V; fmax 70 MHz |
| function vs Verilog, extracted R+C, ss_100C_1v80, 25 MHz | PASS; swing 1.7998 V; bootstrap peak 2.4918 V; fmax 50 MHz |
| function vs Verilog, extracted R+C, ss_100C_1v60, 25 MHz (reported only) | FAIL; swing 1.2558 V; bootstrap peak 1.826 V; fmax none |
| gate oxide, tt_025C_1v80, 25 MHz: Vgs on / Vgd on / Vgb off | 1.8663 V / 1.8664 V / 1.8106 V; over the 1.95 V rating: none; all ratings: 2 figure(s) beyond |
| gate oxide, ss_100C_1v80, 25 MHz: Vgs on / Vgd on / Vgb off | 1.8679 V / 1.8682 V / 2.5073 V; over the 1.95 V rating: Vgb off (X4); all ratings: 2 figure(s) beyond |
| gate oxide, ss_100C_1v60, 25 MHz: Vgs on / Vgd on / Vgb off | 1.6620 V / 1.6623 V / 2.2887 V; over the 1.95 V rating: Vgb off (X4); all ratings: 1 figure(s) beyond |
| width | 14.72 um (32 sites) |
| area | 40.04 um2 |
| area vs sky130_fd_sc_hd__xor2_2 | 2.46x (16.27 um2) |
| area vs sky130_fd_sc_hd__xor2_2 + sky130_fd_sc_hd__dlxtp_1 | 1.28x (31.28 um2) |
