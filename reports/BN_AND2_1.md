# BN_AND2_1 sign-off

| check | result |
|---|---|
| Magic drc(full), cell between two kit taps | 0 errors |
| Magic drc(full), all-with-all abutment array | 0 errors |
| kit KLayout deck (feol, beol, offgrid) | 0 errors |
| netgen LVS vs schematic written from the circuit | match |
| function vs Verilog between extracted stages (R+C), tt_025C_1v80, 25 MHz | PASS; swing 1.7746 V; bootstrap peak 2.4824 V; fmax 35 MHz |
| function vs Verilog between extracted stages (R+C), ss_100C_1v80, 25 MHz | PASS; swing 1.7034 V; bootstrap peak 2.3599 V; fmax 25 MHz |
| function vs Verilog between extracted stages (R+C), ss_100C_1v60, 25 MHz (reported only) | FAIL (levels lost from d0_0); swing 0.4122 V; bootstrap peak 0.8883 V; fmax none |
| gate oxide, tt_025C_1v80, 25 MHz: Vgs on / Vgd on / Vgb off | 1.9912 V / 1.9912 V / 2.5467 V; over the 1.95 V rating: Vgs on (X3), Vgd on (X8), Vgb off (X15); all ratings: 5 figure(s) beyond |
| gate oxide, ss_100C_1v80, 25 MHz: Vgs on / Vgd on / Vgb off | 1.9736 V / 1.9736 V / 2.5145 V; over the 1.95 V rating: Vgs on (X3), Vgd on (X8), Vgb off (X12); all ratings: 5 figure(s) beyond |
| gate oxide, ss_100C_1v60, 25 MHz: Vgs on / Vgd on / Vgb off | 1.7454 V / 1.7454 V / 1.9700 V; over the 1.95 V rating: Vgb off (X15); all ratings: 2 figure(s) beyond |
| width | 14.72 um (32 sites) |
| area | 40.04 um2 |
| area vs sky130_fd_sc_hd__and2_1 | 6.40x (6.26 um2) |
| area vs sky130_fd_sc_hd__and2_1 + sky130_fd_sc_hd__dlxtp_1 | 1.88x (21.27 um2) |
