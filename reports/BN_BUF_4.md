# BN_BUF_4 sign-off

| check | result |
|---|---|
| Magic drc(full), cell between two kit taps | 0 errors |
| Magic drc(full), all-with-all abutment array | 0 errors |
| kit KLayout deck (feol, beol, offgrid) | 0 errors |
| netgen LVS vs schematic written from the circuit | match |
| function vs Verilog between extracted stages (R+C), tt_025C_1v80, 25 MHz | PASS; chain of itself pass; swing 1.7924 V; bootstrap peak 2.5657 V; fmax 50 MHz |
| function vs Verilog between extracted stages (R+C), ss_100C_1v80, 25 MHz | PASS; chain of itself pass; swing 1.7779 V; bootstrap peak 2.5042 V; fmax 35 MHz |
| function vs Verilog between extracted stages (R+C), ss_100C_1v60, 25 MHz (reported only) | FAIL (levels lost from d0_0); swing 1.2302 V; bootstrap peak 1.8745 V; fmax none |
| gate oxide, tt_025C_1v80, 25 MHz: Vgs on / Vgd on / Vgb off | 1.9015 V / 1.9015 V / 2.5465 V; over the 1.95 V rating: Vgb off (X0); all ratings: 2 figure(s) beyond |
| gate oxide, ss_100C_1v80, 25 MHz: Vgs on / Vgd on / Vgb off | 1.9158 V / 1.9158 V / 2.5030 V; over the 1.95 V rating: Vgb off (X0); all ratings: 2 figure(s) beyond |
| gate oxide, ss_100C_1v60, 25 MHz: Vgs on / Vgd on / Vgb off | 1.7108 V / 1.7108 V / 2.2478 V; over the 1.95 V rating: Vgb off (X9); all ratings: 1 figure(s) beyond |
| width | 14.72 um (32 sites) |
| area | 40.04 um2 |
| area vs sky130_fd_sc_hd__buf_4 | 5.33x (7.51 um2) |
| area vs sky130_fd_sc_hd__buf_4 + sky130_fd_sc_hd__dlxtp_1 | 1.78x (22.52 um2) |
