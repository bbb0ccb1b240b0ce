# BN_AO21_1 sign-off

| check | result |
|---|---|
| Magic drc(full), cell between two kit taps | 0 errors |
| Magic drc(full), 3-row abutment array | 0 errors |
| kit KLayout deck (feol, beol, offgrid) | 0 errors |
| netgen LVS vs schematic written from the circuit | match |
| function vs Verilog between extracted stages (R+C), tt_025C_1v80, 25 MHz | PASS; swing 1.7886 V; bootstrap peak 2.4832 V; fmax 25 MHz |
| function vs Verilog between extracted stages (R+C), ss_100C_1v80, 25 MHz | FAIL (levels lost from l0); swing 1.7308 V; bootstrap peak 2.3537 V; fmax none |
| function vs Verilog between extracted stages (R+C), ss_100C_1v60, 25 MHz (reported only) | FAIL (levels lost from d0_0); swing -0.1166 V; bootstrap peak 0.1548 V; fmax none |
| gate oxide, tt_025C_1v80, 25 MHz: Vgs on / Vgd on / Vgb off | 2.1249 V / 2.1249 V / 2.5305 V; over the 1.95 V rating: Vgs on (X21), Vgd on (X14), Vgb off (X4); all ratings: 5 figure(s) beyond |
| gate oxide, ss_100C_1v80, 25 MHz: Vgs on / Vgd on / Vgb off | 2.0585 V / 2.0585 V / 2.5183 V; over the 1.95 V rating: Vgs on (X21), Vgd on (X14), Vgb off (X11); all ratings: 5 figure(s) beyond |
| gate oxide, ss_100C_1v60, 25 MHz: Vgs on / Vgd on / Vgb off | 1.7572 V / 1.7572 V / 1.9667 V; over the 1.95 V rating: Vgb off (X4); all ratings: 2 figure(s) beyond |
| width | 16.1 um (35 sites) |
| area | 43.79 um2 |
| area vs sky130_fd_sc_hd__a21o_1 | 5.83x (7.51 um2) |
| area vs sky130_fd_sc_hd__a21o_1 + sky130_fd_sc_hd__dlxtp_1 | 1.94x (22.52 um2) |
