# BN_BUF_1 sign-off

| check | result |
|---|---|
| Magic drc(full), cell between two kit taps | 0 errors |
| Magic drc(full), all-with-all abutment array | 0 errors |
| kit KLayout deck (feol, beol, offgrid) | 0 errors |
| netgen LVS vs schematic written from the circuit | match |
| function vs Verilog between extracted stages (R+C), tt_025C_1v80, 25 MHz | PASS; chain of itself pass; swing 1.7856 V; bootstrap peak 2.5326 V; fmax 50 MHz |
| function vs Verilog between extracted stages (R+C), ss_100C_1v80, 25 MHz | PASS; chain of itself pass; swing 1.7664 V; bootstrap peak 2.4642 V; fmax 35 MHz |
| function vs Verilog between extracted stages (R+C), ss_100C_1v60, 25 MHz (reported only) | FAIL (levels lost from d0_0); swing 1.2143 V; bootstrap peak 1.8262 V; fmax none |
| gate oxide, tt_025C_1v80, 25 MHz: Vgs on / Vgd on / Vgb off | 1.9273 V / 1.9273 V / 2.5374 V; over the 1.95 V rating: Vgb off (X0); all ratings: 2 figure(s) beyond |
| gate oxide, ss_100C_1v80, 25 MHz: Vgs on / Vgd on / Vgb off | 1.9452 V / 1.9452 V / 2.5126 V; over the 1.95 V rating: Vgb off (X0); all ratings: 2 figure(s) beyond |
| gate oxide, ss_100C_1v60, 25 MHz: Vgs on / Vgd on / Vgb off | 1.7415 V / 1.7415 V / 2.2216 V; over the 1.95 V rating: Vgb off (X10); all ratings: 1 figure(s) beyond |
| width | 11.96 um (26 sites) |
| area | 32.53 um2 |
| area vs sky130_fd_sc_hd__buf_1 | 8.67x (3.75 um2) |
| area vs sky130_fd_sc_hd__buf_1 + sky130_fd_sc_hd__dlxtp_1 | 1.73x (18.77 um2) |
