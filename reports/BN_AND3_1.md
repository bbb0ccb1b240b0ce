# BN_AND3_1 sign-off

| check | result |
|---|---|
| Magic drc(full), cell between two kit taps | 0 errors |
| Magic drc(full), 3-row abutment array | 0 errors |
| kit KLayout deck (feol, beol, offgrid) | 0 errors |
| netgen LVS vs schematic written from the circuit | match |
| function vs Verilog between extracted stages (R+C), tt_025C_1v80, 25 MHz | PASS; swing 1.7849 V; bootstrap peak 2.5021 V; fmax 25 MHz |
| function vs Verilog between extracted stages (R+C), ss_100C_1v80, 25 MHz | FAIL (levels lost from l1); swing 1.7338 V; bootstrap peak 2.3813 V; fmax none |
| function vs Verilog between extracted stages (R+C), ss_100C_1v60, 25 MHz (reported only) | FAIL (levels lost from d0_0); swing 0.0359 V; bootstrap peak 0.1952 V; fmax none |
| gate oxide, tt_025C_1v80, 25 MHz: Vgs on / Vgd on / Vgb off | 2.2080 V / 2.2080 V / 2.5445 V; over the 1.95 V rating: Vgs on (X17), Vgd on (X17), Vgb off (X15); all ratings: 5 figure(s) beyond |
| gate oxide, ss_100C_1v80, 25 MHz: Vgs on / Vgd on / Vgb off | 2.0824 V / 2.0824 V / 2.5121 V; over the 1.95 V rating: Vgs on (X17), Vgd on (X5), Vgb off (X15); all ratings: 5 figure(s) beyond |
| gate oxide, ss_100C_1v60, 25 MHz: Vgs on / Vgd on / Vgb off | 1.7999 V / 1.7999 V / 1.8639 V; over the 1.95 V rating: none; all ratings: 1 figure(s) beyond |
| width | 14.26 um (31 sites) |
| area | 38.79 um2 |
| area vs sky130_fd_sc_hd__and3_1 | 6.20x (6.26 um2) |
| area vs sky130_fd_sc_hd__and3_1 + sky130_fd_sc_hd__dlxtp_1 | 1.82x (21.27 um2) |
