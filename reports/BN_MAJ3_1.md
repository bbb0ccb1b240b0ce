# BN_MAJ3_1 sign-off

| check | result |
|---|---|
| Magic drc(full), cell between two kit taps | 0 errors |
| Magic drc(full), all-with-all abutment array | 0 errors |
| kit KLayout deck (feol, beol, offgrid) | 0 errors |
| netgen LVS vs schematic written from the circuit | match |
| function vs Verilog between extracted stages (R+C), tt_025C_1v80, 25 MHz | PASS; swing 1.7823 V; bootstrap peak 2.4977 V; fmax 35 MHz |
| function vs Verilog between extracted stages (R+C), ss_100C_1v80, 25 MHz | PASS; swing 1.684 V; bootstrap peak 2.3549 V; fmax 25 MHz |
| function vs Verilog between extracted stages (R+C), ss_100C_1v60, 25 MHz (reported only) | FAIL (levels lost from d0_0); swing 0.3203 V; bootstrap peak 0.7989 V; fmax none |
| gate oxide, tt_025C_1v80, 25 MHz: Vgs on / Vgd on / Vgb off | 2.0105 V / 2.0105 V / 2.5224 V; over the 1.95 V rating: Vgs on (X25), Vgd on (X25), Vgb off (X12); all ratings: 5 figure(s) beyond |
| gate oxide, ss_100C_1v80, 25 MHz: Vgs on / Vgd on / Vgb off | 2.0259 V / 2.0259 V / 2.5038 V; over the 1.95 V rating: Vgs on (X25), Vgd on (X25), Vgb off (X17); all ratings: 5 figure(s) beyond |
| gate oxide, ss_100C_1v60, 25 MHz: Vgs on / Vgd on / Vgb off | 1.8248 V / 1.8248 V / 2.0498 V; over the 1.95 V rating: Vgb off (X0); all ratings: 2 figure(s) beyond |
| width | 14.72 um (32 sites) |
| area | 40.04 um2 |
| area vs sky130_fd_sc_hd__maj3_1 | 4.00x (10.01 um2) |
| area vs sky130_fd_sc_hd__maj3_1 + sky130_fd_sc_hd__dlxtp_1 | 1.60x (25.02 um2) |
