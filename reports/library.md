# Yoboot library summary

Areas beside the kit counterpart and beside counterpart + latch (a BN stage is also a pipeline latch); function at 25 MHz on the extracted netlist between extracted stages (two BN_BUF_1 before each input, two after the output, design loads; the buffers also in a 16-stage chain of themselves): a cell passes when every stage of its chains keeps its levels.

| cell | width um | area um2 | kit cell | x kit | x (kit + latch) | Magic tap/array | KLayout | LVS | tt | ss_100C_1v80 | fmax tt/ss | energy tt fJ/cycle |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| BN_AND2_1 | 14.72 | 40.04 | and2_1 | 6.4 | 1.88 | 0/0 | 0 | match | pass | pass | 35 MHz/25 MHz | 21.537 |
| BN_AND2_2 | 15.18 | 41.29 | and2_2 | 5.5 | 1.83 | 0/0 | 0 | match | pass | pass | 25 MHz/25 MHz | 30.201 |
| BN_AND3_1 | 14.26 | 38.79 | and3_1 | 6.2 | 1.82 | 0/0 | 0 | match | pass | pass | 35 MHz/25 MHz | 8.298 |
| BN_AO21_1 | 16.1 | 43.79 | a21o_1 | 5.8 | 1.94 | 0/0 | 0 | match | pass | pass | 35 MHz/25 MHz | 23.274 |
| BN_BUF_1 | 11.96 | 32.53 | buf_1 | 8.7 | 1.73 | 0/0 | 0 | match | pass | pass | 50 MHz/35 MHz | 16.872 |
| BN_BUF_2 | 11.96 | 32.53 | buf_2 | 6.5 | 1.62 | 0/0 | 0 | match | pass | pass | 50 MHz/35 MHz | 19.136 |
| BN_BUF_4 | 14.72 | 40.04 | buf_4 | 5.3 | 1.78 | 0/0 | 0 | match | pass | pass | 50 MHz/35 MHz | 22.509 |
| BN_MAJ3_1 | 14.72 | 40.04 | maj3_1 | 4.0 | 1.60 | 0/0 | 0 | match | pass | pass | 35 MHz/25 MHz | 31.262 |
| BN_XOR2_1 | 14.72 | 40.04 | xor2_1 | 4.6 | 1.68 | 0/0 | 0 | match | pass | pass | 35 MHz/25 MHz | 30.172 |
| BN_XOR2_2 | 14.72 | 40.04 | xor2_2 | 2.5 | 1.28 | 0/0 | 0 | match | pass | pass | 35 MHz/25 MHz | 37.449 |
| BN_XOR3_1 | 13.8 | 37.54 | xor3_1 | 1.6 | 0.97 | 0/0 | 0 | match | pass | pass | 35 MHz/25 MHz | 29.093 |

## Static interface cells

| cell | width um | area um2 | kit cell | x kit | Magic tap/array | KLayout | LVS | tt | ss_100C_1v80 | fmax tt/ss | energy tt fJ/cycle |
|---|---|---|---|---|---|---|---|---|---|---|---|
| CAPTR_1 | 9.66 | 26.27 | dlxtp_1 | 1.75 | 0/0 | 0 | match | pass | pass | 100 MHz/100 MHz | 32.293 |
| CAPT_1 | 6.9 | 18.77 | dlxtp_1 | 1.25 | 0/0 | 0 | match | pass | pass | 100 MHz/100 MHz | 17.241 |
| CAPT_2 | 7.82 | 21.27 | dlxtp_1 | 1.42 | 0/0 | 0 | match | pass | pass | 100 MHz/100 MHz | 21.937 |
| ENTRY_1 | 12.88 | 35.03 | dlxtp_1 | 2.33 | 0/0 | 0 | match | pass | pass | 100 MHz/100 MHz | 59.155 |
| ENTRY_2 | 14.26 | 38.79 | dlxtp_1 | 2.58 | 0/0 | 0 | match | pass | pass | 100 MHz/100 MHz | 61.842 |
| PG2_1 | 11.5 | 31.28 | dlclkp_1 | 1.79 | 0/0 | 0 | match | pass | pass | 70 MHz/50 MHz | 83.799 |
| PG2_4 | 13.34 | 36.28 | dlclkp_4 | 1.71 | 0/0 | 0 | match | pass | pass | 70 MHz/50 MHz | 221.212 |

## Gate oxide (BN stages, 25 MHz bench; rating 1.95 V)

Vgs and Vgd while the device conducts (its own BSIM4 threshold), Vgb while it does not; the worst device of each figure and every figure beyond the rating are in the cell's datasheet. The pass devices end phi0's rise with their bootstrapped gate about one threshold above both channel terminals, so the same ~2.5 V gate-to-bulk voltage lands in Vgb off (rated) when the bootstrap stops a millivolt short of that and in Vgb on (unrated, last column: its largest value and the gate's distance above its threshold there) when it does not; a row whose Vgb off stays within the rating only that way says so.

| cell | corner | Vgs on max | Vgd on max | Vgb off max | over the rating (oxide) | V_DS max | V_BS min / max | Vgb on max (unrated; gate above vth) |
|---|---|---|---|---|---|---|---|---|
| BN_AND2_1 | tt_025C_1v80 | 1.9912 V | 1.9912 V | 2.5467 V | Vgs on +0.04 V (X3 g phi2), Vgd on +0.04 V (X8 g phi2), Vgb off +0.60 V (X15 g BOOTB) | 2.3244 V | -1.8058 V / 0.4743 V | 2.6958 V (+0.1481 V) |
| BN_AND2_1 | ss_100C_1v80 | 1.9736 V | 1.9736 V | 2.5145 V | Vgs on +0.02 V (X3 g phi2), Vgd on +0.02 V (X8 g phi2), Vgb off +0.56 V (X12 g BOOTB) | 2.2553 V | -1.8066 V / 0.4414 V | 2.6536 V (+0.1390 V) |
| BN_AND2_2 | tt_025C_1v80 | 1.9326 V | 1.9326 V | 2.5122 V | Vgb off +0.56 V (X0 g BOOTB) | 2.3436 V | -1.8058 V / 0.4737 V | 2.7014 V (+0.1581 V) |
| BN_AND2_2 | ss_100C_1v80 | 1.9136 V | 1.9136 V | 2.5002 V | Vgb off +0.55 V (X0 g BOOTB) | 2.2776 V | -1.8066 V / 0.4413 V | 2.6588 V (+0.1493 V) |
| BN_AND3_1 | tt_025C_1v80 | 2.2058 V | 2.2057 V | 2.5328 V | Vgs on +0.26 V (X17 g phi2), Vgd on +0.26 V (X5 g phi2), Vgb off +0.58 V (X15 g BOOTB) | 2.2254 V | -1.8123 V / 0.5300 V | 2.7342 V (+0.1806 V) |
| BN_AND3_1 | ss_100C_1v80 | 2.0987 V | 2.0987 V | 2.5145 V | Vgs on +0.15 V (X17 g phi2), Vgd on +0.15 V (X5 g phi2), Vgb off +0.56 V (X15 g BOOTB) | 2.1393 V | -1.8168 V / 0.4810 V | 2.7139 V (+0.1918 V) |
| BN_AO21_1 | tt_025C_1v80 | 2.1302 V | 2.1303 V | 2.5152 V | Vgs on +0.18 V (X21 g phi2), Vgd on +0.18 V (X14 g phi2), Vgb off +0.57 V (X4 g BOOT) | 2.3001 V | -1.8146 V / 0.4990 V | 2.7453 V (+0.1945 V) |
| BN_AO21_1 | ss_100C_1v80 | 2.0900 V | 2.0900 V | 2.5211 V | Vgs on +0.14 V (X21 g phi2), Vgd on +0.14 V (X14 g phi2), Vgb off +0.57 V (X11 g BOOTB) | 2.1987 V | -1.8158 V / 0.4633 V | 2.7237 V (+0.2054 V) |
| BN_BUF_1 | tt_025C_1v80 | 1.9273 V | 1.9273 V | 2.5374 V | Vgb off +0.59 V (X0 g BOOTB) | 2.0356 V | -1.8043 V / 0.2964 V | 2.6595 V (+0.1187 V) |
| BN_BUF_1 | ss_100C_1v80 | 1.9452 V | 1.9452 V | 2.5126 V | Vgb off +0.56 V (X0 g BOOTB) | 1.9804 V | -1.8037 V / 0.2788 V | 2.6304 V (+0.1265 V) |
| BN_BUF_2 | tt_025C_1v80 | 1.8890 V | 1.8885 V | 2.5317 V | Vgb off +0.58 V (X1 g BOOTB) | 2.0397 V | -1.8043 V / 0.2939 V | 2.6603 V (+0.1210 V) |
| BN_BUF_2 | ss_100C_1v80 | 1.8977 V | 1.8977 V | 2.4732 V | Vgb off +0.52 V (X1 g BOOTB) | 1.9868 V | -1.8040 V / 0.2758 V | 2.6365 V (+0.1354 V) |
| BN_BUF_4 | tt_025C_1v80 | 1.9015 V | 1.9015 V | 2.5465 V | Vgb off +0.60 V (X0 g BOOTB) | 2.0860 V | -1.8056 V / 0.2989 V | 2.6849 V (+0.1430 V) |
| BN_BUF_4 | ss_100C_1v80 | 1.9158 V | 1.9158 V | 2.5030 V | Vgb off +0.55 V (X0 g BOOTB) | 2.0309 V | -1.8053 V / 0.2807 V | 2.6579 V (+0.1519 V) |
| BN_MAJ3_1 | tt_025C_1v80 | 2.0105 V | 2.0105 V | 2.5224 V | Vgs on +0.06 V (X25 g phi2), Vgd on +0.06 V (X25 g phi2), Vgb off +0.57 V (X12 g BOOTB) | 1.9807 V | -1.8084 V / 0.3696 V | 2.6868 V (+0.1335 V) |
| BN_MAJ3_1 | ss_100C_1v80 | 2.0259 V | 2.0259 V | 2.5038 V | Vgs on +0.08 V (X25 g phi2), Vgd on +0.08 V (X25 g phi2), Vgb off +0.55 V (X17 g BOOT) | 1.9664 V | -1.8090 V / 0.3445 V | 2.6438 V (+0.1226 V) |
| BN_XOR2_1 | tt_025C_1v80 | 1.9457 V | 1.9456 V | 2.5284 V | Vgb off +0.58 V (X2 g BOOT) | 1.8693 V | -1.8039 V / 0.3730 V | 2.6838 V (+0.1414 V) |
| BN_XOR2_1 | ss_100C_1v80 | 1.9644 V | 1.9643 V | 2.4855 V | Vgs on +0.01 V (X6 g phi2), Vgd on +0.01 V (X6 g phi2), Vgb off +0.54 V (X2 g BOOT) | 1.8736 V | -1.8041 V / 0.3513 V | 2.6370 V (+0.1293 V) |
| BN_XOR2_2 | tt_025C_1v80 | 1.8770 V | 1.8769 V | 2.5481 V | Vgb off +0.60 V (X0 g BOOTB) | 1.8401 V | -1.8067 V / 0.3141 V | 2.7013 V (+0.1580 V) |
| BN_XOR2_2 | ss_100C_1v80 | 1.8941 V | 1.8940 V | 2.5135 V | Vgb off +0.56 V (X3 g BOOTB) | 1.8291 V | -1.8060 V / 0.2886 V | 2.6647 V (+0.1558 V) |
| BN_XOR3_1 | tt_025C_1v80 | 2.0243 V | 2.0243 V | 2.5427 V | Vgs on +0.07 V (X10 g phi2), Vgd on +0.07 V (X10 g phi2), Vgb off +0.59 V (X4 g BOOTB) | 1.8687 V | -1.8035 V / 0.3707 V | 2.6026 V (+0.0549 V) |
| BN_XOR3_1 | ss_100C_1v80 | 2.0403 V | 2.0403 V | 2.4990 V | Vgs on +0.09 V (X10 g phi2), Vgd on +0.09 V (X10 g phi2), Vgb off +0.55 V (X0 g BOOT) | 1.8727 V | -1.8037 V / 0.3451 V | 2.5352 V (+0.0202 V) |
