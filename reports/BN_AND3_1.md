# BN_AND3_1 sign-off

| check | result |
|---|---|
| Magic drc(full), cell between two kit taps | 0 errors |
| Magic drc(full), 3-row abutment array | 0 errors |
| kit KLayout deck (feol, beol, offgrid) | 0 errors |
| netgen LVS vs hand-written schematic | match |
| function vs Verilog between extracted stages (R+C), tt_025C_1v80, 25 MHz | PASS; swing 1.7851 V; bootstrap peak 2.5028 V; fmax 25 MHz |
| function vs Verilog between extracted stages (R+C), ss_100C_1v80, 25 MHz | FAIL (levels lost from l1); swing 1.7348 V; bootstrap peak 2.3826 V; fmax none |
| function vs Verilog between extracted stages (R+C), ss_100C_1v60, 25 MHz (reported only) | FAIL (levels lost from d0_0); swing 0.0384 V; bootstrap peak 0.1963 V; fmax none |
| gate oxide, tt_025C_1v80, 25 MHz: Vgs on / Vgd on / Vgb off | 2.2082 V / 2.2081 V / 2.5466 V; over the 1.95 V rating: Vgs on (X17), Vgd on (X17), Vgb off (X15); all ratings: 5 figure(s) beyond |
| gate oxide, ss_100C_1v80, 25 MHz: Vgs on / Vgd on / Vgb off | 2.0827 V / 2.0827 V / 2.5145 V; over the 1.95 V rating: Vgs on (X17), Vgd on (X5), Vgb off (X15); all ratings: 5 figure(s) beyond |
| gate oxide, ss_100C_1v60, 25 MHz: Vgs on / Vgd on / Vgb off | 1.8004 V / 1.8003 V / 1.8716 V; over the 1.95 V rating: none; all ratings: 1 figure(s) beyond |
| width | 13.8 um (30 sites) |
| area | 37.54 um2 |
| area vs sky130_fd_sc_hd__and3_1 | 6.00x (6.26 um2) |
| area vs sky130_fd_sc_hd__and3_1 + sky130_fd_sc_hd__dlxtp_1 | 1.76x (21.27 um2) |
