# BN_AND3_1 sign-off

| check | result |
|---|---|
| Magic drc(full), cell between two kit taps | 0 errors |
| Magic drc(full), 3-row abutment array | 0 errors |
| kit KLayout deck (feol, beol, offgrid) | 0 errors |
| netgen LVS vs hand-written schematic | match |
| function vs Verilog, extracted R+C, tt_025C_1v80, 25 MHz | PASS; swing 1.7988 V; bootstrap peak 2.52 V; fmax 50 MHz |
| function vs Verilog, extracted R+C, ss_100C_1v80, 25 MHz | PASS; swing 1.795 V; bootstrap peak 2.4486 V; fmax 35 MHz |
| function vs Verilog, extracted R+C, ss_100C_1v60, 25 MHz (reported only) | FAIL; swing 1.1988 V; bootstrap peak 1.7393 V; fmax none |
| gate oxide, tt_025C_1v80, 25 MHz: Vgs on / Vgd on / Vgb off | 2.2004 V / 2.2003 V / 2.5315 V; over the 1.95 V rating: Vgs on (X17), Vgd on (X17), Vgb off (X12); all ratings: 5 figure(s) beyond |
| gate oxide, ss_100C_1v80, 25 MHz: Vgs on / Vgd on / Vgb off | 2.0666 V / 2.0665 V / 2.5099 V; over the 1.95 V rating: Vgs on (X17), Vgd on (X5), Vgb off (X15); all ratings: 5 figure(s) beyond |
| gate oxide, ss_100C_1v60, 25 MHz: Vgs on / Vgd on / Vgb off | 1.8446 V / 1.8446 V / 2.2996 V; over the 1.95 V rating: Vgb off (X15); all ratings: 2 figure(s) beyond |
| width | 13.8 um (30 sites) |
| area | 37.54 um2 |
| area vs sky130_fd_sc_hd__and3_1 | 6.00x (6.26 um2) |
| area vs sky130_fd_sc_hd__and3_1 + sky130_fd_sc_hd__dlxtp_1 | 1.76x (21.27 um2) |
