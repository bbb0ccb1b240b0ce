# Yoboot library summary

Areas beside the kit counterpart and beside counterpart + latch (a BN stage is also a pipeline latch); function on the extracted netlist at 25 MHz.

| cell | width um | area um2 | kit cell | x kit | x (kit + latch) | Magic tap/array | KLayout | LVS | tt | ss_100C_1v80 | fmax tt/ss | energy tt fJ/cycle |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| BN_AND2_1 | 14.72 | 40.04 | and2_1 | 6.4 | 1.88 | 0/0 | 0 | match | pass | pass | 50 MHz/35 MHz | 10.741 |
| BN_AND2_2 | 15.18 | 41.29 | and2_2 | 5.5 | 1.83 | 0/0 | 0 | match | pass | pass | 50 MHz/35 MHz | 12.175 |
| BN_AND3_1 | 13.8 | 37.54 | and3_1 | 6.0 | 1.76 | 0/0 | 0 | match | pass | pass | 50 MHz/35 MHz | 5.69 |
| BN_AO21_1 | 15.64 | 42.54 | a21o_1 | 5.7 | 1.89 | 0/0 | 0 | match | pass | pass | 50 MHz/35 MHz | 13.212 |
| BN_BUF_1 | 11.04 | 30.03 | buf_1 | 8.0 | 1.60 | 0/0 | 0 | match | pass | pass | 50 MHz/35 MHz | 12.401 |
| BN_BUF_2 | 11.04 | 30.03 | buf_2 | 6.0 | 1.50 | 0/0 | 0 | match | pass | pass | 70 MHz/50 MHz | 12.905 |
| BN_BUF_4 | 13.34 | 36.28 | buf_4 | 4.8 | 1.61 | 0/0 | 0 | match | pass | pass | 50 MHz/35 MHz | 18.409 |
| BN_MAJ3_1 | 14.72 | 40.04 | maj3_1 | 4.0 | 1.60 | 0/0 | 0 | match | pass | pass | 50 MHz/35 MHz | 17.394 |
| BN_XOR2_1 | 14.72 | 40.04 | xor2_1 | 4.6 | 1.68 | 0/0 | 0 | match | pass | pass | 50 MHz/35 MHz | 15.328 |
| BN_XOR2_2 | 14.72 | 40.04 | xor2_2 | 2.5 | 1.28 | 0/0 | 0 | match | pass | pass | 70 MHz/50 MHz | 16.3 |
| BN_XOR3_1 | 13.8 | 37.54 | xor3_1 | 1.6 | 0.97 | 0/0 | 0 | match | pass | pass | 50 MHz/35 MHz | 17.344 |

## Static interface cells

| cell | width um | area um2 | kit cell | x kit | Magic tap/array | KLayout | LVS | tt | ss_100C_1v80 | fmax tt/ss | energy tt fJ/cycle |
|---|---|---|---|---|---|---|---|---|---|---|---|
| CAPTR_1 | 9.66 | 26.27 | dlxtp_1 | 1.75 | 0/0 | 0 | match | pass | pass | 100 MHz/100 MHz | 32.329 |
| CAPT_1 | 6.9 | 18.77 | dlxtp_1 | 1.25 | 0/0 | 0 | match | pass | pass | 100 MHz/100 MHz | 17.175 |
| CAPT_2 | 7.82 | 21.27 | dlxtp_1 | 1.42 | 0/0 | 0 | match | pass | pass | 100 MHz/100 MHz | 21.929 |
| ENTRY_1 | 12.88 | 35.03 | dlxtp_1 | 2.33 | 0/0 | 0 | match | pass | pass | 100 MHz/100 MHz | 42.791 |
| ENTRY_2 | 14.26 | 38.79 | dlxtp_1 | 2.58 | 0/0 | 0 | match | pass | pass | 100 MHz/100 MHz | 45.776 |
| PG2_1 | 11.5 | 31.28 | dlclkp_1 | 1.79 | 0/0 | 0 | match | pass | pass | 70 MHz/50 MHz | 83.816 |
| PG2_4 | 13.34 | 36.28 | dlclkp_4 | 1.71 | 0/0 | 0 | match | pass | pass | 70 MHz/50 MHz | 221.324 |

## Gate oxide (BN stages, 25 MHz bench; rating 1.95 V)

Vgs and Vgd while the device conducts (its own BSIM4 threshold), Vgb while it does not; the worst device of each figure and every figure beyond the rating are in the cell's datasheet. The pass devices end phi0's rise with their bootstrapped gate about one threshold above both channel terminals, so the same ~2.5 V gate-to-bulk voltage lands in Vgb off (rated) when the bootstrap stops a millivolt short of that and in Vgb on (unrated, last column: its largest value and the gate's distance above its threshold there) when it does not; a row whose Vgb off stays within the rating only that way says so.

| cell | corner | Vgs on max | Vgd on max | Vgb off max | over the rating (oxide) | V_DS max | V_BS min / max | Vgb on max (unrated; gate above vth) |
|---|---|---|---|---|---|---|---|---|
| BN_AND2_1 | tt_025C_1v80 | 1.9273 V | 1.9273 V | 2.5463 V | Vgb off +0.60 V (X12 g BOOTB) | 2.3425 V | -1.8056 V / 0.4747 V | 2.7168 V (+0.1680 V) |
| BN_AND2_1 | ss_100C_1v80 | 1.8894 V | 1.8894 V | 2.4762 V | Vgb off +0.53 V (X4 g BOOT) | 2.2800 V | -1.8065 V / 0.4419 V | 2.6891 V (+0.1731 V) |
| BN_AND2_2 | tt_025C_1v80 | 1.9222 V | 1.9222 V | 2.5454 V | Vgb off +0.60 V (X5 g BOOTB) | 2.3596 V | -1.8058 V / 0.4743 V | 2.7230 V (+0.1773 V) |
| BN_AND2_2 | ss_100C_1v80 | 1.8873 V | 1.8873 V | 2.4862 V | Vgb off +0.54 V (X13 g BOOT) | 2.2988 V | -1.8068 V / 0.4417 V | 2.6956 V (+0.1812 V) |
| BN_AND3_1 | tt_025C_1v80 | 2.2004 V | 2.2003 V | 2.5315 V | Vgs on +0.25 V (X17 g phi2), Vgd on +0.25 V (X17 g phi2), Vgb off +0.58 V (X12 g BOOT) | 2.2385 V | -1.8126 V / 0.5351 V | 2.7362 V (+0.1839 V) |
| BN_AND3_1 | ss_100C_1v80 | 2.0666 V | 2.0665 V | 2.5099 V | Vgs on +0.12 V (X17 g phi2), Vgd on +0.12 V (X5 g phi2), Vgb off +0.56 V (X15 g BOOTB) | 2.1590 V | -1.8168 V / 0.4824 V | 2.7220 V (+0.2016 V) |
| BN_AO21_1 | tt_025C_1v80 | 2.0872 V | 2.0872 V | 2.5541 V | Vgs on +0.14 V (X13 g phi2), Vgd on +0.14 V (X6 g phi2), Vgb off +0.60 V (X21 g BOOT) | 2.3180 V | -1.8167 V / 0.5027 V | 2.7489 V (+0.1963 V) |
| BN_AO21_1 | ss_100C_1v80 | 2.0209 V | 2.0208 V | 2.4958 V | Vgs on +0.07 V (X22 g phi2), Vgd on +0.07 V (X22 g phi2), Vgb off +0.55 V (X21 g BOOT) | 2.2254 V | -1.8165 V / 0.4642 V | 2.7287 V (+0.2084 V) |
| BN_BUF_1 | tt_025C_1v80 | 1.8551 V | 1.8551 V | 2.5414 V | Vgb off +0.59 V (X3 g BOOT) | 2.0542 V | -1.8012 V / 0.3095 V | 2.6555 V (+0.1105 V) |
| BN_BUF_1 | ss_100C_1v80 | 1.8574 V | 1.8574 V | 2.5108 V | Vgb off +0.56 V (X7 g BOOTB) | 2.0143 V | -1.8009 V / 0.2934 V | 2.6078 V (+0.0970 V) |
| BN_BUF_2 | tt_025C_1v80 | 1.8230 V | 1.8230 V | 2.5442 V | Vgb off +0.59 V (X7 g BOOTB) | 2.0593 V | -1.8017 V / 0.3166 V | 2.6665 V (+0.1214 V) |
| BN_BUF_2 | ss_100C_1v80 | 1.8277 V | 1.8277 V | 2.4793 V | Vgb off +0.53 V (X3 g BOOT) | 2.0195 V | -1.8014 V / 0.2984 V | 2.6270 V (+0.1154 V) |
| BN_BUF_4 | tt_025C_1v80 | 1.8778 V | 1.8778 V | 2.5440 V | Vgb off +0.59 V (X6 g BOOTB) | 2.0935 V | -1.8022 V / 0.3167 V | 2.6756 V (+0.1305 V) |
| BN_BUF_4 | ss_100C_1v80 | 1.8768 V | 1.8768 V | 2.4877 V | Vgb off +0.54 V (X8 g BOOT) | 2.0513 V | -1.8015 V / 0.2981 V | 2.6330 V (+0.1212 V) |
| BN_MAJ3_1 | tt_025C_1v80 | 1.9602 V | 1.9602 V | 2.5518 V | Vgs on +0.01 V (X14 g phi2), Vgd on +0.01 V (X14 g phi2), Vgb off +0.60 V (X12 g BOOTB) | 2.0224 V | -1.8078 V / 0.3646 V | 2.7038 V (+0.1511 V) |
| BN_MAJ3_1 | ss_100C_1v80 | 1.9579 V | 1.9579 V | 2.4757 V | Vgs on +0.01 V (X14 g phi2), Vgd on +0.01 V (X14 g phi2), Vgb off +0.53 V (X17 g BOOT) | 1.9910 V | -1.8083 V / 0.3218 V | 2.6712 V (+0.1507 V) |
| BN_XOR2_1 | tt_025C_1v80 | 1.8616 V | 1.8618 V | 1.8084 V | none; Vgb on 2.7075 V (unrated, X2 g BOOT conducting) | 2.0199 V | -1.8037 V / 0.3709 V | 2.7075 V (+0.1625 V) |
| BN_XOR2_1 | ss_100C_1v80 | 1.8626 V | 1.8629 V | 2.4867 V | Vgb off +0.54 V (X2 g BOOT) | 1.9888 V | -1.8039 V / 0.3476 V | 2.6751 V (+0.1629 V) |
| BN_XOR2_2 | tt_025C_1v80 | 1.8663 V | 1.8664 V | 1.8106 V | none; Vgb on 2.7220 V (unrated, X4 g BOOT conducting) | 2.0212 V | -1.8067 V / 0.3207 V | 2.7220 V (+0.1766 V) |
| BN_XOR2_2 | ss_100C_1v80 | 1.8679 V | 1.8682 V | 2.5073 V | Vgb off +0.56 V (X4 g BOOT) | 1.9894 V | -1.8070 V / 0.2992 V | 2.6981 V (+0.1854 V) |
| BN_XOR3_1 | tt_025C_1v80 | 1.9640 V | 1.9641 V | 2.5346 V | Vgs on +0.01 V (X10 g phi2), Vgd on +0.01 V (X10 g phi2), Vgb off +0.58 V (X0 g BOOT) | 2.0157 V | -1.8030 V / 0.3027 V | 2.6226 V (+0.0755 V) |
| BN_XOR3_1 | ss_100C_1v80 | 1.9610 V | 1.9610 V | 2.5138 V | Vgs on +0.01 V (X10 g phi2), Vgd on +0.01 V (X10 g phi2), Vgb off +0.56 V (X4 g BOOTB) | 1.9852 V | -1.8031 V / 0.2808 V | 2.5696 V (+0.0552 V) |
