# BN_XOR2_1 sign-off

| check | result |
|---|---|
| Magic drc(full), cell between two kit taps | 0 errors |
| Magic drc(full), all-with-all abutment array | 0 errors |
| kit KLayout deck (feol, beol, offgrid) | 0 errors |
| netgen LVS vs schematic written from the circuit | match |
| function vs Verilog between extracted stages (R+C), tt_025C_1v80, 25 MHz | PASS; swing 1.7882 V; bootstrap peak 2.516 V; fmax 35 MHz |
| function vs Verilog between extracted stages (R+C), ss_100C_1v80, 25 MHz | PASS; swing 1.7425 V; bootstrap peak 2.4094 V; fmax 25 MHz |
| function vs Verilog between extracted stages (R+C), ss_100C_1v60, 25 MHz (reported only) | FAIL (levels lost from d0_0); swing 0.4328 V; bootstrap peak 0.8969 V; fmax none |
| gate oxide, tt_025C_1v80, 25 MHz: Vgs on / Vgd on / Vgb off | 1.9457 V / 1.9456 V / 2.5284 V; over the 1.95 V rating: Vgb off (X2); all ratings: 2 figure(s) beyond |
| gate oxide, ss_100C_1v80, 25 MHz: Vgs on / Vgd on / Vgb off | 1.9644 V / 1.9643 V / 2.4855 V; over the 1.95 V rating: Vgs on (X6), Vgd on (X6), Vgb off (X2); all ratings: 4 figure(s) beyond |
| gate oxide, ss_100C_1v60, 25 MHz: Vgs on / Vgd on / Vgb off | 1.7757 V / 1.7756 V / 1.9558 V; over the 1.95 V rating: Vgb off (X2); all ratings: 2 figure(s) beyond |
| width | 14.72 um (32 sites) |
| area | 40.04 um2 |
| area vs sky130_fd_sc_hd__xor2_1 | 4.57x (8.76 um2) |
| area vs sky130_fd_sc_hd__xor2_1 + sky130_fd_sc_hd__dlxtp_1 | 1.68x (23.77 um2) |
