# BN_BUF_4 sign-off

| check | result |
|---|---|
| Magic drc(full), cell between two kit taps | 0 errors |
| Magic drc(full), 3-row abutment array | 0 errors |
| kit KLayout deck (feol, beol, offgrid) | 0 errors |
| netgen LVS vs hand-written schematic | match |
| function vs Verilog between extracted stages (R+C), tt_025C_1v80, 25 MHz | FAIL; chain of itself fails from u3; swing 1.7875 V; bootstrap peak 2.5267 V; fmax none |
| function vs Verilog between extracted stages (R+C), ss_100C_1v80, 25 MHz | FAIL (levels lost from l0); chain of itself fails from u1; swing 1.6416 V; bootstrap peak 2.3345 V; fmax none |
| function vs Verilog between extracted stages (R+C), ss_100C_1v60, 25 MHz (reported only) | FAIL (levels lost from d0_0); swing 0.0367 V; bootstrap peak 0.0904 V; fmax none |
| gate oxide, tt_025C_1v80, 25 MHz: Vgs on / Vgd on / Vgb off | 1.8541 V / 1.8541 V / 2.5296 V; over the 1.95 V rating: Vgb off (X6); all ratings: 2 figure(s) beyond |
| gate oxide, ss_100C_1v80, 25 MHz: Vgs on / Vgd on / Vgb off | 1.8559 V / 1.8559 V / 2.5022 V; over the 1.95 V rating: Vgb off (X6); all ratings: 2 figure(s) beyond |
| gate oxide, ss_100C_1v60, 25 MHz: Vgs on / Vgd on / Vgb off | 1.6412 V / 1.6412 V / 1.4299 V; over the 1.95 V rating: none; all ratings: 0 figure(s) beyond |
| width | 13.34 um (29 sites) |
| area | 36.28 um2 |
| area vs sky130_fd_sc_hd__buf_4 | 4.83x (7.51 um2) |
| area vs sky130_fd_sc_hd__buf_4 + sky130_fd_sc_hd__dlxtp_1 | 1.61x (22.52 um2) |
