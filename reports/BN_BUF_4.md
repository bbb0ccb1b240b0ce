# BN_BUF_4 sign-off

| check | result |
|---|---|
| Magic drc(full), cell between two kit taps | 0 errors |
| Magic drc(full), 3-row abutment array | 0 errors |
| kit KLayout deck (feol, beol, offgrid) | 0 errors |
| netgen LVS vs schematic written from the circuit | match |
| function vs Verilog between extracted stages (R+C), tt_025C_1v80, 25 MHz | FAIL; chain of itself fails from u2; swing 1.7874 V; bootstrap peak 2.5263 V; fmax none |
| function vs Verilog between extracted stages (R+C), ss_100C_1v80, 25 MHz | FAIL (levels lost from l0); chain of itself fails from u1; swing 1.6401 V; bootstrap peak 2.3328 V; fmax none |
| function vs Verilog between extracted stages (R+C), ss_100C_1v60, 25 MHz (reported only) | FAIL (levels lost from d0_0); swing 0.0367 V; bootstrap peak 0.0898 V; fmax none |
| gate oxide, tt_025C_1v80, 25 MHz: Vgs on / Vgd on / Vgb off | 1.8544 V / 1.8544 V / 2.5290 V; over the 1.95 V rating: Vgb off (X12); all ratings: 2 figure(s) beyond |
| gate oxide, ss_100C_1v80, 25 MHz: Vgs on / Vgd on / Vgb off | 1.8562 V / 1.8562 V / 2.5018 V; over the 1.95 V rating: Vgb off (X12); all ratings: 2 figure(s) beyond |
| gate oxide, ss_100C_1v60, 25 MHz: Vgs on / Vgd on / Vgb off | 1.6415 V / 1.6415 V / 1.4302 V; over the 1.95 V rating: none; all ratings: 0 figure(s) beyond |
| width | 13.8 um (30 sites) |
| area | 37.54 um2 |
| area vs sky130_fd_sc_hd__buf_4 | 5.00x (7.51 um2) |
| area vs sky130_fd_sc_hd__buf_4 + sky130_fd_sc_hd__dlxtp_1 | 1.67x (22.52 um2) |
