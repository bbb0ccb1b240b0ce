# BN_BUF_2 sign-off

| check | result |
|---|---|
| Magic drc(full), cell between two kit taps | 0 errors |
| Magic drc(full), 3-row abutment array | 0 errors |
| kit KLayout deck (feol, beol, offgrid) | 0 errors |
| netgen LVS vs schematic written from the circuit | match |
| function vs Verilog between extracted stages (R+C), tt_025C_1v80, 25 MHz | FAIL; chain of itself fails from u3; swing 1.7845 V; bootstrap peak 2.5119 V; fmax none |
| function vs Verilog between extracted stages (R+C), ss_100C_1v80, 25 MHz | FAIL (levels lost from l0); chain of itself fails from u1; swing 1.644 V; bootstrap peak 2.3147 V; fmax none |
| function vs Verilog between extracted stages (R+C), ss_100C_1v60, 25 MHz (reported only) | FAIL (levels lost from d0_0); swing 0.0473 V; bootstrap peak 0.0917 V; fmax none |
| gate oxide, tt_025C_1v80, 25 MHz: Vgs on / Vgd on / Vgb off | 1.8228 V / 1.8228 V / 2.5142 V; over the 1.95 V rating: Vgb off (X11); all ratings: 2 figure(s) beyond |
| gate oxide, ss_100C_1v80, 25 MHz: Vgs on / Vgd on / Vgb off | 1.8295 V / 1.8295 V / 2.4912 V; over the 1.95 V rating: Vgb off (X11); all ratings: 2 figure(s) beyond |
| gate oxide, ss_100C_1v60, 25 MHz: Vgs on / Vgd on / Vgb off | 1.6158 V / 1.6158 V / 1.4287 V; over the 1.95 V rating: none; all ratings: 0 figure(s) beyond |
| width | 11.5 um (25 sites) |
| area | 31.28 um2 |
| area vs sky130_fd_sc_hd__buf_2 | 6.25x (5.00 um2) |
| area vs sky130_fd_sc_hd__buf_2 + sky130_fd_sc_hd__dlxtp_1 | 1.56x (20.02 um2) |
