# BN_AND3_1 sign-off

| check | result |
|---|---|
| Magic drc(full), cell between two kit taps | 0 errors |
| Magic drc(full), all-with-all abutment array | 0 errors |
| kit KLayout deck (feol, beol, offgrid) | 0 errors |
| netgen LVS vs schematic written from the circuit | match |
| function vs Verilog between extracted stages (R+C), tt_025C_1v80, 25 MHz | PASS; swing 1.7769 V; bootstrap peak 2.4852 V; fmax 35 MHz |
| function vs Verilog between extracted stages (R+C), ss_100C_1v80, 25 MHz | PASS; swing 1.7218 V; bootstrap peak 2.3835 V; fmax 25 MHz |
| function vs Verilog between extracted stages (R+C), ss_100C_1v60, 25 MHz (reported only) | FAIL (levels lost from d0_0); swing 0.3714 V; bootstrap peak 0.9945 V; fmax none |
| gate oxide, tt_025C_1v80, 25 MHz: Vgs on / Vgd on / Vgb off | 2.2058 V / 2.2057 V / 2.5328 V; over the 1.95 V rating: Vgs on (X17), Vgd on (X5), Vgb off (X15); all ratings: 5 figure(s) beyond |
| gate oxide, ss_100C_1v80, 25 MHz: Vgs on / Vgd on / Vgb off | 2.0987 V / 2.0987 V / 2.5145 V; over the 1.95 V rating: Vgs on (X17), Vgd on (X5), Vgb off (X15); all ratings: 5 figure(s) beyond |
| gate oxide, ss_100C_1v60, 25 MHz: Vgs on / Vgd on / Vgb off | 1.8632 V / 1.8631 V / 2.2313 V; over the 1.95 V rating: Vgb off (X15); all ratings: 2 figure(s) beyond |
| width | 14.26 um (31 sites) |
| area | 38.79 um2 |
| area vs sky130_fd_sc_hd__and3_1 | 6.20x (6.26 um2) |
| area vs sky130_fd_sc_hd__and3_1 + sky130_fd_sc_hd__dlxtp_1 | 1.82x (21.27 um2) |
