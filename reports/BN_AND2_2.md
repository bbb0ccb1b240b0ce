# BN_AND2_2 sign-off

| check | result |
|---|---|
| Magic drc(full), cell between two kit taps | 0 errors |
| Magic drc(full), 3-row abutment array | 0 errors |
| kit KLayout deck (feol, beol, offgrid) | 0 errors |
| netgen LVS vs hand-written schematic | match |
| function vs Verilog, extracted R+C, tt_025C_1v80, 25 MHz | PASS; swing 1.7981 V; bootstrap peak 2.5456 V; fmax 50 MHz |
| function vs Verilog, extracted R+C, ss_100C_1v80, 25 MHz | PASS; swing 1.7944 V; bootstrap peak 2.476 V; fmax 35 MHz |
| function vs Verilog, extracted R+C, ss_100C_1v60, 25 MHz (reported only) | FAIL; swing 1.2069 V; bootstrap peak 1.7406 V; fmax none |
| gate oxide, tt_025C_1v80, 25 MHz: Vgs on / Vgd on / Vgb off | 1.9222 V / 1.9222 V / 2.5454 V; over the 1.95 V rating: Vgb off (X5); all ratings: 3 figure(s) beyond |
| gate oxide, ss_100C_1v80, 25 MHz: Vgs on / Vgd on / Vgb off | 1.8873 V / 1.8873 V / 2.4862 V; over the 1.95 V rating: Vgb off (X13); all ratings: 3 figure(s) beyond |
| gate oxide, ss_100C_1v60, 25 MHz: Vgs on / Vgd on / Vgb off | 1.6806 V / 1.6806 V / 2.2790 V; over the 1.95 V rating: Vgb off (X0); all ratings: 3 figure(s) beyond |
| width | 15.18 um (33 sites) |
| area | 41.29 um2 |
| area vs sky130_fd_sc_hd__and2_2 | 5.50x (7.51 um2) |
| area vs sky130_fd_sc_hd__and2_2 + sky130_fd_sc_hd__dlxtp_1 | 1.83x (22.52 um2) |
