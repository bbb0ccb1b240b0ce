# BN_AO21_1 sign-off

| check | result |
|---|---|
| Magic drc(full), cell between two kit taps | 0 errors |
| Magic drc(full), 3-row abutment array | 0 errors |
| kit KLayout deck (feol, beol, offgrid) | 0 errors |
| netgen LVS vs hand-written schematic | match |
| function vs Verilog, extracted R+C, tt_025C_1v80, 25 MHz | PASS; swing 1.7984 V; bootstrap peak 2.5094 V; fmax 50 MHz |
| function vs Verilog, extracted R+C, ss_100C_1v80, 25 MHz | PASS; swing 1.7952 V; bootstrap peak 2.4498 V; fmax 35 MHz |
| function vs Verilog, extracted R+C, ss_100C_1v60, 25 MHz (reported only) | FAIL; swing 1.2351 V; bootstrap peak 1.7819 V; fmax none |
| gate oxide, tt_025C_1v80, 25 MHz: Vgs on / Vgd on / Vgb off | 2.0872 V / 2.0872 V / 2.5541 V; over the 1.95 V rating: Vgs on (X13), Vgd on (X6), Vgb off (X21); all ratings: 5 figure(s) beyond |
| gate oxide, ss_100C_1v80, 25 MHz: Vgs on / Vgd on / Vgb off | 2.0209 V / 2.0208 V / 2.4958 V; over the 1.95 V rating: Vgs on (X22), Vgd on (X22), Vgb off (X21); all ratings: 5 figure(s) beyond |
| gate oxide, ss_100C_1v60, 25 MHz: Vgs on / Vgd on / Vgb off | 1.8037 V / 1.8036 V / 2.2790 V; over the 1.95 V rating: Vgb off (X21); all ratings: 2 figure(s) beyond |
| width | 15.64 um (34 sites) |
| area | 42.54 um2 |
| area vs sky130_fd_sc_hd__a21o_1 | 5.67x (7.51 um2) |
| area vs sky130_fd_sc_hd__a21o_1 + sky130_fd_sc_hd__dlxtp_1 | 1.89x (22.52 um2) |
