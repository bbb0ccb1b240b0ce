# BN_AND2_2 sign-off

| check | result |
|---|---|
| Magic drc(full), cell between two kit taps | 0 errors |
| Magic drc(full), all-with-all abutment array | 0 errors |
| kit KLayout deck (feol, beol, offgrid) | 0 errors |
| netgen LVS vs schematic written from the circuit | match |
| function vs Verilog between extracted stages (R+C), tt_025C_1v80, 25 MHz | PASS; swing 1.7574 V; bootstrap peak 2.4855 V; fmax 25 MHz |
| function vs Verilog between extracted stages (R+C), ss_100C_1v80, 25 MHz | PASS; swing 1.6301 V; bootstrap peak 2.3514 V; fmax 25 MHz |
| function vs Verilog between extracted stages (R+C), ss_100C_1v60, 25 MHz (reported only) | FAIL (levels lost from d0_0); swing 0.371 V; bootstrap peak 0.8374 V; fmax none |
| gate oxide, tt_025C_1v80, 25 MHz: Vgs on / Vgd on / Vgb off | 1.9326 V / 1.9326 V / 2.5122 V; over the 1.95 V rating: Vgb off (X0); all ratings: 3 figure(s) beyond |
| gate oxide, ss_100C_1v80, 25 MHz: Vgs on / Vgd on / Vgb off | 1.9136 V / 1.9136 V / 2.5002 V; over the 1.95 V rating: Vgb off (X0); all ratings: 3 figure(s) beyond |
| gate oxide, ss_100C_1v60, 25 MHz: Vgs on / Vgd on / Vgb off | 1.6866 V / 1.6866 V / 1.9255 V; over the 1.95 V rating: none; all ratings: 1 figure(s) beyond |
| width | 15.18 um (33 sites) |
| area | 41.29 um2 |
| area vs sky130_fd_sc_hd__and2_2 | 5.50x (7.51 um2) |
| area vs sky130_fd_sc_hd__and2_2 + sky130_fd_sc_hd__dlxtp_1 | 1.83x (22.52 um2) |
