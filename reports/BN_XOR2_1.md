# BN_XOR2_1 sign-off

| check | result |
|---|---|
| Magic drc(full), cell between two kit taps | 0 errors |
| Magic drc(full), 3-row abutment array | 0 errors |
| kit KLayout deck (feol, beol, offgrid) | 0 errors |
| netgen LVS vs schematic written from the circuit | match |
| function vs Verilog between extracted stages (R+C), tt_025C_1v80, 25 MHz | PASS; swing 1.7922 V; bootstrap peak 2.5282 V; fmax 25 MHz |
| function vs Verilog between extracted stages (R+C), ss_100C_1v80, 25 MHz | FAIL (levels lost from l1); swing 1.7467 V; bootstrap peak 2.3923 V; fmax none |
| function vs Verilog between extracted stages (R+C), ss_100C_1v60, 25 MHz (reported only) | FAIL (levels lost from d0_0); swing 0.0611 V; bootstrap peak 0.1658 V; fmax none |
| gate oxide, tt_025C_1v80, 25 MHz: Vgs on / Vgd on / Vgb off | 1.9104 V / 1.9103 V / 2.5374 V; over the 1.95 V rating: Vgb off (X2); all ratings: 3 figure(s) beyond |
| gate oxide, ss_100C_1v80, 25 MHz: Vgs on / Vgd on / Vgb off | 1.9082 V / 1.9081 V / 2.4856 V; over the 1.95 V rating: Vgb off (X2); all ratings: 3 figure(s) beyond |
| gate oxide, ss_100C_1v60, 25 MHz: Vgs on / Vgd on / Vgb off | 1.6893 V / 1.6892 V / 1.4930 V; over the 1.95 V rating: none; all ratings: 1 figure(s) beyond |
| width | 14.72 um (32 sites) |
| area | 40.04 um2 |
| area vs sky130_fd_sc_hd__xor2_1 | 4.57x (8.76 um2) |
| area vs sky130_fd_sc_hd__xor2_1 + sky130_fd_sc_hd__dlxtp_1 | 1.68x (23.77 um2) |
