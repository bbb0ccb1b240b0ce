# BN_BUF_2 sign-off

| check | result |
|---|---|
| Magic drc(full), cell between two kit taps | 0 errors |
| Magic drc(full), all-with-all abutment array | 0 errors |
| kit KLayout deck (feol, beol, offgrid) | 0 errors |
| netgen LVS vs schematic written from the circuit | match |
| function vs Verilog between extracted stages (R+C), tt_025C_1v80, 25 MHz | PASS; chain of itself pass; swing 1.7842 V; bootstrap peak 2.5276 V; fmax 50 MHz |
| function vs Verilog between extracted stages (R+C), ss_100C_1v80, 25 MHz | PASS; chain of itself pass; swing 1.7619 V; bootstrap peak 2.4656 V; fmax 35 MHz |
| function vs Verilog between extracted stages (R+C), ss_100C_1v60, 25 MHz (reported only) | FAIL (levels lost from d0_0); swing 1.1958 V; bootstrap peak 1.8219 V; fmax none |
| gate oxide, tt_025C_1v80, 25 MHz: Vgs on / Vgd on / Vgb off | 1.8890 V / 1.8885 V / 2.5317 V; over the 1.95 V rating: Vgb off (X1); all ratings: 2 figure(s) beyond |
| gate oxide, ss_100C_1v80, 25 MHz: Vgs on / Vgd on / Vgb off | 1.8977 V / 1.8977 V / 2.4732 V; over the 1.95 V rating: Vgb off (X1); all ratings: 2 figure(s) beyond |
| gate oxide, ss_100C_1v60, 25 MHz: Vgs on / Vgd on / Vgb off | 1.6996 V / 1.6996 V / 2.2244 V; over the 1.95 V rating: Vgb off (X4); all ratings: 1 figure(s) beyond |
| width | 11.96 um (26 sites) |
| area | 32.53 um2 |
| area vs sky130_fd_sc_hd__buf_2 | 6.50x (5.00 um2) |
| area vs sky130_fd_sc_hd__buf_2 + sky130_fd_sc_hd__dlxtp_1 | 1.62x (20.02 um2) |
