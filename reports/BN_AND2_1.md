# BN_AND2_1 sign-off

| check | result |
|---|---|
| Magic drc(full), cell between two kit taps | 0 errors |
| Magic drc(full), 3-row abutment array | 0 errors |
| kit KLayout deck (feol, beol, offgrid) | 0 errors |
| netgen LVS vs hand-written schematic | match |
| function vs Verilog, extracted R+C, tt_025C_1v80, 25 MHz | PASS; swing 1.798 V; bootstrap peak 2.5361 V; fmax 50 MHz |
| function vs Verilog, extracted R+C, ss_100C_1v80, 25 MHz | PASS; swing 1.7941 V; bootstrap peak 2.4661 V; fmax 35 MHz |
| function vs Verilog, extracted R+C, ss_100C_1v60, 25 MHz (reported only) | FAIL; swing 1.2104 V; bootstrap peak 1.7387 V; fmax none |
| gate oxide, tt_025C_1v80, 25 MHz: Vgs on / Vgd on / Vgb off | 1.9273 V / 1.9273 V / 2.5463 V; over the 1.95 V rating: Vgb off (X12); all ratings: 3 figure(s) beyond |
| gate oxide, ss_100C_1v80, 25 MHz: Vgs on / Vgd on / Vgb off | 1.8894 V / 1.8894 V / 2.4762 V; over the 1.95 V rating: Vgb off (X4); all ratings: 3 figure(s) beyond |
| gate oxide, ss_100C_1v60, 25 MHz: Vgs on / Vgd on / Vgb off | 1.6827 V / 1.6827 V / 2.2735 V; over the 1.95 V rating: Vgb off (X15); all ratings: 3 figure(s) beyond |
| width | 14.72 um (32 sites) |
| area | 40.04 um2 |
| area vs sky130_fd_sc_hd__and2_1 | 6.40x (6.26 um2) |
| area vs sky130_fd_sc_hd__and2_1 + sky130_fd_sc_hd__dlxtp_1 | 1.88x (21.27 um2) |
