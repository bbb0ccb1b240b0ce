# BN_XOR3_1 sign-off

| check | result |
|---|---|
| Magic drc(full), cell between two kit taps | 0 errors |
| Magic drc(full), 3-row abutment array | 0 errors |
| kit KLayout deck (feol, beol, offgrid) | 0 errors |
| netgen LVS vs hand-written schematic | match |
| function vs Verilog, extracted R+C, tt_025C_1v80, 25 MHz | PASS; swing 1.7999 V; bootstrap peak 2.5254 V; fmax 50 MHz |
| function vs Verilog, extracted R+C, ss_100C_1v80, 25 MHz | PASS; swing 1.795 V; bootstrap peak 2.4332 V; fmax 35 MHz |
| function vs Verilog, extracted R+C, ss_100C_1v60, 25 MHz (reported only) | FAIL; swing 1.0789 V; bootstrap peak 1.6215 V; fmax none |
| gate oxide, tt_025C_1v80, 25 MHz: Vgs on / Vgd on / Vgb off | 1.9640 V / 1.9641 V / 2.5346 V; over the 1.95 V rating: Vgs on (X10), Vgd on (X10), Vgb off (X0); all ratings: 5 figure(s) beyond |
| gate oxide, ss_100C_1v80, 25 MHz: Vgs on / Vgd on / Vgb off | 1.9610 V / 1.9610 V / 2.5138 V; over the 1.95 V rating: Vgs on (X10), Vgd on (X10), Vgb off (X4); all ratings: 4 figure(s) beyond |
| gate oxide, ss_100C_1v60, 25 MHz: Vgs on / Vgd on / Vgb off | 1.7415 V / 1.7416 V / 2.1202 V; over the 1.95 V rating: Vgb off (X4); all ratings: 1 figure(s) beyond |
| width | 13.8 um (30 sites) |
| area | 37.54 um2 |
| area vs sky130_fd_sc_hd__xor3_1 | 1.58x (23.77 um2) |
| area vs sky130_fd_sc_hd__xor3_1 + sky130_fd_sc_hd__dlxtp_1 | 0.97x (38.79 um2) |
