# BN_MAJ3_1 sign-off

| check | result |
|---|---|
| Magic drc(full), cell between two kit taps | 0 errors |
| Magic drc(full), 3-row abutment array | 0 errors |
| kit KLayout deck (feol, beol, offgrid) | 0 errors |
| netgen LVS vs hand-written schematic | match |
| function vs Verilog, extracted R+C, tt_025C_1v80, 25 MHz | PASS; swing 1.7998 V; bootstrap peak 2.5443 V; fmax 50 MHz |
| function vs Verilog, extracted R+C, ss_100C_1v80, 25 MHz | PASS; swing 1.7987 V; bootstrap peak 2.4617 V; fmax 35 MHz |
| function vs Verilog, extracted R+C, ss_100C_1v60, 25 MHz (reported only) | FAIL; swing 1.1329 V; bootstrap peak 1.6863 V; fmax none |
| gate oxide, tt_025C_1v80, 25 MHz: Vgs on / Vgd on / Vgb off | 1.9602 V / 1.9602 V / 2.5518 V; over the 1.95 V rating: Vgs on (X14), Vgd on (X14), Vgb off (X12); all ratings: 5 figure(s) beyond |
| gate oxide, ss_100C_1v80, 25 MHz: Vgs on / Vgd on / Vgb off | 1.9579 V / 1.9579 V / 2.4757 V; over the 1.95 V rating: Vgs on (X14), Vgd on (X14), Vgb off (X17); all ratings: 5 figure(s) beyond |
| gate oxide, ss_100C_1v60, 25 MHz: Vgs on / Vgd on / Vgb off | 1.7437 V / 1.7436 V / 2.2616 V; over the 1.95 V rating: Vgb off (X12); all ratings: 2 figure(s) beyond |
| width | 14.72 um (32 sites) |
| area | 40.04 um2 |
| area vs sky130_fd_sc_hd__maj3_1 | 4.00x (10.01 um2) |
| area vs sky130_fd_sc_hd__maj3_1 + sky130_fd_sc_hd__dlxtp_1 | 1.60x (25.02 um2) |
