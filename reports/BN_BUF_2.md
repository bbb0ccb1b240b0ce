# BN_BUF_2 sign-off

| check | result |
|---|---|
| Magic drc(full), cell between two kit taps | 0 errors |
| Magic drc(full), 3-row abutment array | 0 errors |
| kit KLayout deck (feol, beol, offgrid) | 0 errors |
| netgen LVS vs hand-written schematic | match |
| function vs Verilog between extracted stages (R+C), tt_025C_1v80, 25 MHz | FAIL; chain of itself fails from u3; swing 1.7846 V; bootstrap peak 2.5122 V; fmax none |
| function vs Verilog between extracted stages (R+C), ss_100C_1v80, 25 MHz | FAIL (levels lost from l0); chain of itself fails from u1; swing 1.6454 V; bootstrap peak 2.3163 V; fmax none |
| function vs Verilog between extracted stages (R+C), ss_100C_1v60, 25 MHz (reported only) | FAIL (levels lost from d0_0); swing 0.0419 V; bootstrap peak 0.0921 V; fmax none |
| gate oxide, tt_025C_1v80, 25 MHz: Vgs on / Vgd on / Vgb off | 1.8228 V / 1.8228 V / 2.5150 V; over the 1.95 V rating: Vgb off (X7); all ratings: 2 figure(s) beyond |
| gate oxide, ss_100C_1v80, 25 MHz: Vgs on / Vgd on / Vgb off | 1.8294 V / 1.8294 V / 2.4923 V; over the 1.95 V rating: Vgb off (X7); all ratings: 2 figure(s) beyond |
| gate oxide, ss_100C_1v60, 25 MHz: Vgs on / Vgd on / Vgb off | 1.6150 V / 1.6150 V / 1.4284 V; over the 1.95 V rating: none; all ratings: 0 figure(s) beyond |
| width | 11.04 um (24 sites) |
| area | 30.03 um2 |
| area vs sky130_fd_sc_hd__buf_2 | 6.00x (5.00 um2) |
| area vs sky130_fd_sc_hd__buf_2 + sky130_fd_sc_hd__dlxtp_1 | 1.50x (20.02 um2) |
