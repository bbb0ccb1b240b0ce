# BN_AO21_1 sign-off

| check | result |
|---|---|
| Magic drc(full), cell between two kit taps | 0 errors |
| Magic drc(full), all-with-all abutment array | 0 errors |
| kit KLayout deck (feol, beol, offgrid) | 0 errors |
| netgen LVS vs schematic written from the circuit | match |
| function vs Verilog between extracted stages (R+C), tt_025C_1v80, 25 MHz | PASS; swing 1.7831 V; bootstrap peak 2.4684 V; fmax 35 MHz |
| function vs Verilog between extracted stages (R+C), ss_100C_1v80, 25 MHz | PASS; swing 1.7357 V; bootstrap peak 2.378 V; fmax 25 MHz |
| function vs Verilog between extracted stages (R+C), ss_100C_1v60, 25 MHz (reported only) | FAIL (levels lost from d0_0); swing 0.3949 V; bootstrap peak 0.9546 V; fmax none |
| gate oxide, tt_025C_1v80, 25 MHz: Vgs on / Vgd on / Vgb off | 2.1302 V / 2.1303 V / 2.5152 V; over the 1.95 V rating: Vgs on (X21), Vgd on (X14), Vgb off (X4); all ratings: 5 figure(s) beyond |
| gate oxide, ss_100C_1v80, 25 MHz: Vgs on / Vgd on / Vgb off | 2.0900 V / 2.0900 V / 2.5211 V; over the 1.95 V rating: Vgs on (X21), Vgd on (X14), Vgb off (X11); all ratings: 5 figure(s) beyond |
| gate oxide, ss_100C_1v60, 25 MHz: Vgs on / Vgd on / Vgb off | 1.8252 V / 1.8253 V / 2.2868 V; over the 1.95 V rating: Vgb off (X4); all ratings: 3 figure(s) beyond |
| width | 16.1 um (35 sites) |
| area | 43.79 um2 |
| area vs sky130_fd_sc_hd__a21o_1 | 5.83x (7.51 um2) |
| area vs sky130_fd_sc_hd__a21o_1 + sky130_fd_sc_hd__dlxtp_1 | 1.94x (22.52 um2) |
