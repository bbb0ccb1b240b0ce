# BN_AO21_1 sign-off

| check | result |
|---|---|
| Magic drc(full), cell between two kit taps | 0 errors |
| Magic drc(full), 3-row abutment array | 0 errors |
| kit KLayout deck (feol, beol, offgrid) | 0 errors |
| netgen LVS vs hand-written schematic | match |
| function vs Verilog between extracted stages (R+C), tt_025C_1v80, 25 MHz | PASS; swing 1.7888 V; bootstrap peak 2.4854 V; fmax 25 MHz |
| function vs Verilog between extracted stages (R+C), ss_100C_1v80, 25 MHz | FAIL (levels lost from l1); swing 1.7344 V; bootstrap peak 2.3576 V; fmax none |
| function vs Verilog between extracted stages (R+C), ss_100C_1v60, 25 MHz (reported only) | FAIL (levels lost from d0_0); swing -0.116 V; bootstrap peak 0.157 V; fmax none |
| gate oxide, tt_025C_1v80, 25 MHz: Vgs on / Vgd on / Vgb off | 2.1249 V / 2.1249 V / 2.5314 V; over the 1.95 V rating: Vgs on (X13), Vgd on (X6), Vgb off (X21); all ratings: 5 figure(s) beyond |
| gate oxide, ss_100C_1v80, 25 MHz: Vgs on / Vgd on / Vgb off | 2.0585 V / 2.0586 V / 2.5196 V; over the 1.95 V rating: Vgs on (X13), Vgd on (X6), Vgb off (X3); all ratings: 5 figure(s) beyond |
| gate oxide, ss_100C_1v60, 25 MHz: Vgs on / Vgd on / Vgb off | 1.7575 V / 1.7576 V / 1.9715 V; over the 1.95 V rating: Vgb off (X21); all ratings: 2 figure(s) beyond |
| width | 15.64 um (34 sites) |
| area | 42.54 um2 |
| area vs sky130_fd_sc_hd__a21o_1 | 5.67x (7.51 um2) |
| area vs sky130_fd_sc_hd__a21o_1 + sky130_fd_sc_hd__dlxtp_1 | 1.89x (22.52 um2) |
