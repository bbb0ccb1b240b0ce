# BN_BUF_1 sign-off

| check | result |
|---|---|
| Magic drc(full), cell between two kit taps | 0 errors |
| Magic drc(full), 3-row abutment array | 0 errors |
| kit KLayout deck (feol, beol, offgrid) | 0 errors |
| netgen LVS vs schematic written from the circuit | match |
| function vs Verilog between extracted stages (R+C), tt_025C_1v80, 25 MHz | PASS; chain of itself pass; swing 1.7842 V; bootstrap peak 2.507 V; fmax 25 MHz |
| function vs Verilog between extracted stages (R+C), ss_100C_1v80, 25 MHz | FAIL (levels lost from l0); chain of itself fails from u1; swing 1.6713 V; bootstrap peak 2.3073 V; fmax none |
| function vs Verilog between extracted stages (R+C), ss_100C_1v60, 25 MHz (reported only) | FAIL (levels lost from d0_0); swing -0.0271 V; bootstrap peak 0.1009 V; fmax none |
| gate oxide, tt_025C_1v80, 25 MHz: Vgs on / Vgd on / Vgb off | 1.9041 V / 1.9041 V / 2.5109 V; over the 1.95 V rating: Vgb off (X1); all ratings: 3 figure(s) beyond |
| gate oxide, ss_100C_1v80, 25 MHz: Vgs on / Vgd on / Vgb off | 1.9043 V / 1.9043 V / 2.4809 V; over the 1.95 V rating: Vgb off (X1); all ratings: 3 figure(s) beyond |
| gate oxide, ss_100C_1v60, 25 MHz: Vgs on / Vgd on / Vgb off | 1.6652 V / 1.6652 V / 1.4293 V; over the 1.95 V rating: none; all ratings: 0 figure(s) beyond |
| width | 11.04 um (24 sites) |
| area | 30.03 um2 |
| area vs sky130_fd_sc_hd__buf_1 | 8.00x (3.75 um2) |
| area vs sky130_fd_sc_hd__buf_1 + sky130_fd_sc_hd__dlxtp_1 | 1.60x (18.77 um2) |
