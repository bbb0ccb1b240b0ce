# BN_AND2_2 sign-off

| check | result |
|---|---|
| Magic drc(full), cell between two kit taps | 0 errors |
| Magic drc(full), 3-row abutment array | 0 errors |
| kit KLayout deck (feol, beol, offgrid) | 0 errors |
| netgen LVS vs schematic written from the circuit | match |
| function vs Verilog between extracted stages (R+C), tt_025C_1v80, 25 MHz | PASS; swing 1.7738 V; bootstrap peak 2.5025 V; fmax 25 MHz |
| function vs Verilog between extracted stages (R+C), ss_100C_1v80, 25 MHz | FAIL (levels lost from u0); swing 1.6104 V; bootstrap peak 2.3096 V; fmax none |
| function vs Verilog between extracted stages (R+C), ss_100C_1v60, 25 MHz (reported only) | FAIL (levels lost from d0_0); swing 0.0376 V; bootstrap peak 0.0996 V; fmax none |
| gate oxide, tt_025C_1v80, 25 MHz: Vgs on / Vgd on / Vgb off | 1.9234 V / 1.9234 V / 2.5252 V; over the 1.95 V rating: Vgb off (X0); all ratings: 3 figure(s) beyond |
| gate oxide, ss_100C_1v80, 25 MHz: Vgs on / Vgd on / Vgb off | 1.8879 V / 1.8879 V / 2.5127 V; over the 1.95 V rating: Vgb off (X5); all ratings: 3 figure(s) beyond |
| gate oxide, ss_100C_1v60, 25 MHz: Vgs on / Vgd on / Vgb off | 1.6691 V / 1.6691 V / 1.4403 V; over the 1.95 V rating: none; all ratings: 1 figure(s) beyond |
| width | 15.18 um (33 sites) |
| area | 41.29 um2 |
| area vs sky130_fd_sc_hd__and2_2 | 5.50x (7.51 um2) |
| area vs sky130_fd_sc_hd__and2_2 + sky130_fd_sc_hd__dlxtp_1 | 1.83x (22.52 um2) |
