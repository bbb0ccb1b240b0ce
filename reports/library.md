# Yoboot library summary

Areas beside the kit counterpart and beside counterpart + latch (a BN stage is also a pipeline latch); function at 25 MHz on the extracted netlist between extracted stages (two BN_BUF_1 before each input, two after the output, design loads; the buffers also in a 16-stage chain of themselves): a cell passes when every stage of its chains keeps its levels.

| cell | width um | area um2 | kit cell | x kit | x (kit + latch) | Magic tap/array | KLayout | LVS | tt | ss_100C_1v80 | fmax tt/ss | energy tt fJ/cycle |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| BN_AND2_1 | 14.72 | 40.04 | and2_1 | 6.4 | 1.88 | 0/0 | 0 | match | pass | FAIL | 25 MHz/none | 10.968 |
| BN_AND2_2 | 15.18 | 41.29 | and2_2 | 5.5 | 1.83 | 0/0 | 0 | match | pass | FAIL | 25 MHz/none | 18.916 |
| BN_AND3_1 | 14.26 | 38.79 | and3_1 | 6.2 | 1.82 | 0/0 | 0 | match | pass | FAIL | 25 MHz/none | 5.883 |
| BN_AO21_1 | 16.1 | 43.79 | a21o_1 | 5.8 | 1.94 | 0/0 | 0 | match | pass | FAIL | 25 MHz/none | 14.853 |
| BN_BUF_1 | 11.04 | 30.03 | buf_1 | 8.0 | 1.60 | 0/0 | 0 | match | pass | FAIL | 25 MHz/none | 14.016 |
| BN_BUF_2 | 11.5 | 31.28 | buf_2 | 6.2 | 1.56 | 0/0 | 0 | match | FAIL | FAIL | none/none | 18.043 |
| BN_BUF_4 | 13.8 | 37.54 | buf_4 | 5.0 | 1.67 | 0/0 | 0 | match | FAIL | FAIL | none/none | 27.986 |
| BN_MAJ3_1 | 14.72 | 40.04 | maj3_1 | 4.0 | 1.60 | 0/0 | 0 | match | pass | FAIL | 25 MHz/none | 18.303 |
| BN_XOR2_1 | 14.72 | 40.04 | xor2_1 | 4.6 | 1.68 | 0/0 | 0 | match | pass | FAIL | 25 MHz/none | 16.182 |
| BN_XOR2_2 | 14.72 | 40.04 | xor2_2 | 2.5 | 1.28 | 0/0 | 0 | match | pass | FAIL | 25 MHz/none | 22.749 |
| BN_XOR3_1 | 13.8 | 37.54 | xor3_1 | 1.6 | 0.97 | 0/0 | 0 | match | pass | FAIL | 25 MHz/none | 17.394 |

## Static interface cells

| cell | width um | area um2 | kit cell | x kit | Magic tap/array | KLayout | LVS | tt | ss_100C_1v80 | fmax tt/ss | energy tt fJ/cycle |
|---|---|---|---|---|---|---|---|---|---|---|---|
| CAPTR_1 | 9.66 | 26.27 | dlxtp_1 | 1.75 | 0/0 | 0 | match | pass | pass | 100 MHz/100 MHz | 32.284 |
| CAPT_1 | 6.9 | 18.77 | dlxtp_1 | 1.25 | 0/0 | 0 | match | pass | pass | 100 MHz/100 MHz | 17.253 |
| CAPT_2 | 7.82 | 21.27 | dlxtp_1 | 1.42 | 0/0 | 0 | match | pass | pass | 100 MHz/100 MHz | 21.943 |
| ENTRY_1 | 12.88 | 35.03 | dlxtp_1 | 2.33 | 0/0 | 0 | match | pass | pass | 100 MHz/100 MHz | 44.682 |
| ENTRY_2 | 14.26 | 38.79 | dlxtp_1 | 2.58 | 0/0 | 0 | match | pass | pass | 100 MHz/100 MHz | 47.542 |
| PG2_1 | 11.5 | 31.28 | dlclkp_1 | 1.79 | 0/0 | 0 | match | pass | pass | 70 MHz/50 MHz | 83.799 |
| PG2_4 | 13.34 | 36.28 | dlclkp_4 | 1.71 | 0/0 | 0 | match | pass | pass | 70 MHz/50 MHz | 221.212 |

## Gate oxide (BN stages, 25 MHz bench; rating 1.95 V)

Vgs and Vgd while the device conducts (its own BSIM4 threshold), Vgb while it does not; the worst device of each figure and every figure beyond the rating are in the cell's datasheet. The pass devices end phi0's rise with their bootstrapped gate about one threshold above both channel terminals, so the same ~2.5 V gate-to-bulk voltage lands in Vgb off (rated) when the bootstrap stops a millivolt short of that and in Vgb on (unrated, last column: its largest value and the gate's distance above its threshold there) when it does not; a row whose Vgb off stays within the rating only that way says so.

| cell | corner | Vgs on max | Vgd on max | Vgb off max | over the rating (oxide) | V_DS max | V_BS min / max | Vgb on max (unrated; gate above vth) |
|---|---|---|---|---|---|---|---|---|
| BN_AND2_1 | tt_025C_1v80 | 1.9710 V | 1.9710 V | 2.5463 V | Vgs on +0.02 V (X3 g phi2), Vgd on +0.02 V (X8 g phi2), Vgb off +0.60 V (X12 g BOOTB) | 2.3379 V | -1.8058 V / 0.4766 V | 2.7036 V (+0.1548 V) |
| BN_AND2_1 | ss_100C_1v80 | 1.9335 V | 1.9335 V | 2.5136 V | Vgb off +0.56 V (X12 g BOOTB) | 2.2640 V | -1.8065 V / 0.4433 V | 2.6464 V (+0.1305 V) |
| BN_AND2_2 | tt_025C_1v80 | 1.9234 V | 1.9234 V | 2.5252 V | Vgb off +0.58 V (X0 g BOOTB) | 2.3569 V | -1.8057 V / 0.4750 V | 2.7087 V (+0.1646 V) |
| BN_AND2_2 | ss_100C_1v80 | 1.8879 V | 1.8879 V | 2.5127 V | Vgb off +0.56 V (X5 g BOOTB) | 2.2867 V | -1.8064 V / 0.4426 V | 2.6513 V (+0.1419 V) |
| BN_AND3_1 | tt_025C_1v80 | 2.2080 V | 2.2080 V | 2.5445 V | Vgs on +0.26 V (X17 g phi2), Vgd on +0.26 V (X17 g phi2), Vgb off +0.59 V (X15 g BOOTB) | 2.2316 V | -1.8127 V / 0.5363 V | 2.7373 V (+0.1835 V) |
| BN_AND3_1 | ss_100C_1v80 | 2.0824 V | 2.0824 V | 2.5121 V | Vgs on +0.13 V (X17 g phi2), Vgd on +0.13 V (X5 g phi2), Vgb off +0.56 V (X15 g BOOTB) | 2.1439 V | -1.8173 V / 0.4839 V | 2.7112 V (+0.1880 V) |
| BN_AO21_1 | tt_025C_1v80 | 2.1249 V | 2.1249 V | 2.5305 V | Vgs on +0.17 V (X21 g phi2), Vgd on +0.17 V (X14 g phi2), Vgb off +0.58 V (X4 g BOOT) | 2.3074 V | -1.8150 V / 0.5064 V | 2.7470 V (+0.1954 V) |
| BN_AO21_1 | ss_100C_1v80 | 2.0585 V | 2.0585 V | 2.5183 V | Vgs on +0.11 V (X21 g phi2), Vgd on +0.11 V (X14 g phi2), Vgb off +0.57 V (X11 g BOOTB) | 2.1995 V | -1.8158 V / 0.4683 V | 2.7237 V (+0.2045 V) |
| BN_BUF_1 | tt_025C_1v80 | 1.9041 V | 1.9041 V | 2.5109 V | Vgb off +0.56 V (X1 g BOOTB) | 2.1074 V | -1.8014 V / 0.3460 V | 2.6418 V (+0.0996 V) |
| BN_BUF_1 | ss_100C_1v80 | 1.9043 V | 1.9043 V | 2.4809 V | Vgb off +0.53 V (X1 g BOOTB) | 2.0951 V | -1.7998 V / 0.3160 V | 2.5745 V (+0.0692 V) |
| BN_BUF_2 | tt_025C_1v80 | 1.8228 V | 1.8228 V | 2.5142 V | Vgb off +0.56 V (X11 g BOOTB) | 2.0517 V | -1.8015 V / 0.1767 V | 2.6517 V (+0.1106 V) |
| BN_BUF_2 | ss_100C_1v80 | 1.8295 V | 1.8295 V | 2.4912 V | Vgb off +0.54 V (X11 g BOOTB) | 1.9686 V | -1.8003 V / 0.1727 V | 2.5905 V (+0.0888 V) |
| BN_BUF_4 | tt_025C_1v80 | 1.8544 V | 1.8544 V | 2.5290 V | Vgb off +0.58 V (X12 g BOOTB) | 2.0871 V | -1.8017 V / 0.1780 V | 2.6618 V (+0.1195 V) |
| BN_BUF_4 | ss_100C_1v80 | 1.8562 V | 1.8562 V | 2.5018 V | Vgb off +0.55 V (X12 g BOOTB) | 2.0038 V | -1.8005 V / 0.1595 V | 2.5988 V (+0.0948 V) |
| BN_MAJ3_1 | tt_025C_1v80 | 1.9845 V | 1.9845 V | 2.5332 V | Vgs on +0.03 V (X25 g phi2), Vgd on +0.03 V (X25 g phi2), Vgb off +0.58 V (X12 g BOOTB) | 2.0860 V | -1.8087 V / 0.3681 V | 2.6946 V (+0.1409 V) |
| BN_MAJ3_1 | ss_100C_1v80 | 1.9845 V | 1.9845 V | 2.5052 V | Vgs on +0.03 V (X25 g phi2), Vgd on +0.03 V (X25 g phi2), Vgb off +0.56 V (X17 g BOOT) | 2.0680 V | -1.8092 V / 0.3364 V | 2.6444 V (+0.1230 V) |
| BN_XOR2_1 | tt_025C_1v80 | 1.9104 V | 1.9103 V | 2.5374 V | Vgb off +0.59 V (X2 g BOOT) | 2.0854 V | -1.8040 V / 0.3722 V | 2.6928 V (+0.1493 V) |
| BN_XOR2_1 | ss_100C_1v80 | 1.9082 V | 1.9081 V | 2.4856 V | Vgb off +0.54 V (X2 g BOOT) | 2.0653 V | -1.8040 V / 0.3505 V | 2.6341 V (+0.1249 V) |
| BN_XOR2_2 | tt_025C_1v80 | 1.8655 V | 1.8654 V | 2.5491 V | Vgb off +0.60 V (X0 g BOOTB) | 1.9166 V | -1.8065 V / 0.3161 V | 2.7093 V (+0.1654 V) |
| BN_XOR2_2 | ss_100C_1v80 | 1.8686 V | 1.8684 V | 2.4999 V | Vgb off +0.55 V (X4 g BOOT) | 1.9216 V | -1.8059 V / 0.2913 V | 2.6597 V (+0.1500 V) |
| BN_XOR3_1 | tt_025C_1v80 | 1.9946 V | 1.9945 V | 2.5179 V | Vgs on +0.04 V (X10 g phi2), Vgd on +0.04 V (X10 g phi2), Vgb off +0.57 V (X4 g BOOTB) | 2.0771 V | -1.8037 V / 0.3639 V | 2.6131 V (+0.0652 V) |
| BN_XOR3_1 | ss_100C_1v80 | 1.9931 V | 1.9931 V | 2.5016 V | Vgs on +0.04 V (X10 g phi2), Vgd on +0.04 V (X10 g phi2), Vgb off +0.55 V (X0 g BOOT) | 2.0600 V | -1.8033 V / 0.3306 V | 2.5315 V (+0.0170 V) |
