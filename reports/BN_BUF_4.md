# BN_BUF_4 sign-off

| check | result |
|---|---|
| Magic drc(full), cell between two kit taps | 0 errors |
| Magic drc(full), 3-row abutment array | 0 errors |
| kit KLayout deck (feol, beol, offgrid) | 0 errors |
| netgen LVS vs hand-written schematic | match |
| function vs Verilog, extracted R+C, tt_025C_1v80, 25 MHz | PASS; swing 1.7974 V; bootstrap peak 2.5608 V; fmax 50 MHz |
| function vs Verilog, extracted R+C, ss_100C_1v80, 25 MHz | PASS; swing 1.7922 V; bootstrap peak 2.4826 V; fmax 35 MHz |
| function vs Verilog, extracted R+C, ss_100C_1v60, 25 MHz (reported only) | FAIL; swing 1.1656 V; bootstrap peak 1.6978 V; fmax none |
| gate oxide, tt_025C_1v80, 25 MHz: Vgs on / Vgd on / Vgb off | 1.8778 V / 1.8778 V / 2.5440 V; over the 1.95 V rating: Vgb off (X6); all ratings: 3 figure(s) beyond |
| gate oxide, ss_100C_1v80, 25 MHz: Vgs on / Vgd on / Vgb off | 1.8768 V / 1.8768 V / 2.4877 V; over the 1.95 V rating: Vgb off (X8); all ratings: 2 figure(s) beyond |
| gate oxide, ss_100C_1v60, 25 MHz: Vgs on / Vgd on / Vgb off | 1.6706 V / 1.6706 V / 2.2039 V; over the 1.95 V rating: Vgb off (X8); all ratings: 1 figure(s) beyond |
| width | 13.34 um (29 sites) |
| area | 36.28 um2 |
| area vs sky130_fd_sc_hd__buf_4 | 4.83x (7.51 um2) |
| area vs sky130_fd_sc_hd__buf_4 + sky130_fd_sc_hd__dlxtp_1 | 1.61x (22.52 um2) |
