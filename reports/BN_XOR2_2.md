# BN_XOR2_2 sign-off

| check | result |
|---|---|
| Magic drc(full), cell between two kit taps | 0 errors |
| Magic drc(full), 3-row abutment array | 0 errors |
| kit KLayout deck (feol, beol, offgrid) | 0 errors |
| netgen LVS vs schematic written from the circuit | match |
| function vs Verilog between extracted stages (R+C), tt_025C_1v80, 25 MHz | PASS; swing 1.7919 V; bootstrap peak 2.5415 V; fmax 25 MHz |
| function vs Verilog between extracted stages (R+C), ss_100C_1v80, 25 MHz | FAIL (levels lost from l0); swing 1.6819 V; bootstrap peak 2.398 V; fmax none |
| function vs Verilog between extracted stages (R+C), ss_100C_1v60, 25 MHz (reported only) | FAIL (levels lost from d0_0); swing 0.0284 V; bootstrap peak 0.1463 V; fmax none |
| gate oxide, tt_025C_1v80, 25 MHz: Vgs on / Vgd on / Vgb off | 1.8655 V / 1.8654 V / 2.5491 V; over the 1.95 V rating: Vgb off (X0); all ratings: 2 figure(s) beyond |
| gate oxide, ss_100C_1v80, 25 MHz: Vgs on / Vgd on / Vgb off | 1.8686 V / 1.8684 V / 2.4999 V; over the 1.95 V rating: Vgb off (X4); all ratings: 1 figure(s) beyond |
| gate oxide, ss_100C_1v60, 25 MHz: Vgs on / Vgd on / Vgb off | 1.6598 V / 1.6595 V / 1.4884 V; over the 1.95 V rating: none; all ratings: 0 figure(s) beyond |
| width | 14.72 um (32 sites) |
| area | 40.04 um2 |
| area vs sky130_fd_sc_hd__xor2_2 | 2.46x (16.27 um2) |
| area vs sky130_fd_sc_hd__xor2_2 + sky130_fd_sc_hd__dlxtp_1 | 1.28x (31.28 um2) |
