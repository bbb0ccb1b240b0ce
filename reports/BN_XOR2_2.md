# BN_XOR2_2 sign-off

| check | result |
|---|---|
| Magic drc(full), cell between two kit taps | 0 errors |
| Magic drc(full), all-with-all abutment array | 0 errors |
| kit KLayout deck (feol, beol, offgrid) | 0 errors |
| netgen LVS vs schematic written from the circuit | match |
| function vs Verilog between extracted stages (R+C), tt_025C_1v80, 25 MHz | PASS; swing 1.7858 V; bootstrap peak 2.5294 V; fmax 35 MHz |
| function vs Verilog between extracted stages (R+C), ss_100C_1v80, 25 MHz | PASS; swing 1.6917 V; bootstrap peak 2.4203 V; fmax 25 MHz |
| function vs Verilog between extracted stages (R+C), ss_100C_1v60, 25 MHz (reported only) | FAIL (levels lost from d0_0); swing 0.3872 V; bootstrap peak 0.9144 V; fmax none |
| gate oxide, tt_025C_1v80, 25 MHz: Vgs on / Vgd on / Vgb off | 1.8770 V / 1.8769 V / 2.5481 V; over the 1.95 V rating: Vgb off (X0); all ratings: 2 figure(s) beyond |
| gate oxide, ss_100C_1v80, 25 MHz: Vgs on / Vgd on / Vgb off | 1.8941 V / 1.8940 V / 2.5135 V; over the 1.95 V rating: Vgb off (X3); all ratings: 1 figure(s) beyond |
| gate oxide, ss_100C_1v60, 25 MHz: Vgs on / Vgd on / Vgb off | 1.6933 V / 1.6931 V / 1.9806 V; over the 1.95 V rating: Vgb off (X3); all ratings: 1 figure(s) beyond |
| width | 14.72 um (32 sites) |
| area | 40.04 um2 |
| area vs sky130_fd_sc_hd__xor2_2 | 2.46x (16.27 um2) |
| area vs sky130_fd_sc_hd__xor2_2 + sky130_fd_sc_hd__dlxtp_1 | 1.28x (31.28 um2) |
