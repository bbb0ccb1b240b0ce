# Yoboot library summary

Areas beside the kit counterpart and beside counterpart + latch (a BN stage is also a pipeline latch); function at 25 MHz on the extracted netlist between extracted stages (two BN_BUF_1 before each input, two after the output, design loads; the buffers also in a 16-stage chain of themselves): a cell passes when every stage of its chains keeps its levels.

| cell | width um | area um2 | kit cell | x kit | x (kit + latch) | Magic tap/array | KLayout | LVS | tt | ss_100C_1v80 | fmax tt/ss | energy tt fJ/cycle |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| BN_AND2_1 | 14.72 | 40.04 | and2_1 | 6.4 | 1.88 | 0/0 | 0 | match | pass | FAIL | 25 MHz/none | 10.966 |
| BN_AND2_2 | 15.18 | 41.29 | and2_2 | 5.5 | 1.83 | 0/0 | 0 | match | pass | FAIL | 25 MHz/none | 18.91 |
| BN_AND3_1 | 13.8 | 37.54 | and3_1 | 6.0 | 1.76 | 0/0 | 0 | match | pass | FAIL | 25 MHz/none | 5.882 |
| BN_AO21_1 | 15.64 | 42.54 | a21o_1 | 5.7 | 1.89 | 0/0 | 0 | match | pass | FAIL | 25 MHz/none | 14.862 |
| BN_BUF_1 | 11.04 | 30.03 | buf_1 | 8.0 | 1.60 | 0/0 | 0 | match | pass | FAIL | 25 MHz/none | 14.012 |
| BN_BUF_2 | 11.04 | 30.03 | buf_2 | 6.0 | 1.50 | 0/0 | 0 | match | FAIL | FAIL | none/none | 18.026 |
| BN_BUF_4 | 13.34 | 36.28 | buf_4 | 4.8 | 1.61 | 0/0 | 0 | match | FAIL | FAIL | none/none | 27.959 |
| BN_MAJ3_1 | 14.72 | 40.04 | maj3_1 | 4.0 | 1.60 | 0/0 | 0 | match | pass | FAIL | 25 MHz/none | 18.307 |
| BN_XOR2_1 | 14.72 | 40.04 | xor2_1 | 4.6 | 1.68 | 0/0 | 0 | match | pass | FAIL | 25 MHz/none | 16.191 |
| BN_XOR2_2 | 14.72 | 40.04 | xor2_2 | 2.5 | 1.28 | 0/0 | 0 | match | pass | FAIL | 25 MHz/none | 22.755 |
| BN_XOR3_1 | 13.8 | 37.54 | xor3_1 | 1.6 | 0.97 | 0/0 | 0 | match | pass | FAIL | 25 MHz/none | 17.395 |

## Static interface cells

| cell | width um | area um2 | kit cell | x kit | Magic tap/array | KLayout | LVS | tt | ss_100C_1v80 | fmax tt/ss | energy tt fJ/cycle |
|---|---|---|---|---|---|---|---|---|---|---|---|
| CAPTR_1 | 9.66 | 26.27 | dlxtp_1 | 1.75 | 0/0 | 0 | match | pass | pass | 100 MHz/100 MHz | 32.283 |
| CAPT_1 | 6.9 | 18.77 | dlxtp_1 | 1.25 | 0/0 | 0 | match | pass | pass | 100 MHz/100 MHz | 17.253 |
| CAPT_2 | 7.82 | 21.27 | dlxtp_1 | 1.42 | 0/0 | 0 | match | pass | pass | 100 MHz/100 MHz | 21.943 |
| ENTRY_1 | 12.88 | 35.03 | dlxtp_1 | 2.33 | 0/0 | 0 | match | pass | pass | 100 MHz/100 MHz | 44.687 |
| ENTRY_2 | 14.26 | 38.79 | dlxtp_1 | 2.58 | 0/0 | 0 | match | pass | pass | 100 MHz/100 MHz | 47.548 |
| PG2_1 | 11.5 | 31.28 | dlclkp_1 | 1.79 | 0/0 | 0 | match | pass | pass | 70 MHz/50 MHz | 83.816 |
| PG2_4 | 13.34 | 36.28 | dlclkp_4 | 1.71 | 0/0 | 0 | match | pass | pass | 70 MHz/50 MHz | 221.324 |

## Gate oxide (BN stages, 25 MHz bench; rating 1.95 V)

Vgs and Vgd while the device conducts (its own BSIM4 threshold), Vgb while it does not; the worst device of each figure and every figure beyond the rating are in the cell's datasheet. The pass devices end phi0's rise with their bootstrapped gate about one threshold above both channel terminals, so the same ~2.5 V gate-to-bulk voltage lands in Vgb off (rated) when the bootstrap stops a millivolt short of that and in Vgb on (unrated, last column: its largest value and the gate's distance above its threshold there) when it does not; a row whose Vgb off stays within the rating only that way says so.

| cell | corner | Vgs on max | Vgd on max | Vgb off max | over the rating (oxide) | V_DS max | V_BS min / max | Vgb on max (unrated; gate above vth) |
|---|---|---|---|---|---|---|---|---|
| BN_AND2_1 | tt_025C_1v80 | 1.9706 V | 1.9706 V | 2.5463 V | Vgs on +0.02 V (X3 g phi2), Vgd on +0.02 V (X8 g phi2), Vgb off +0.60 V (X15 g BOOTB) | 2.3380 V | -1.8058 V / 0.4766 V | 2.7038 V (+0.1549 V) |
| BN_AND2_1 | ss_100C_1v80 | 1.9331 V | 1.9331 V | 2.5132 V | Vgb off +0.56 V (X12 g BOOTB) | 2.2642 V | -1.8065 V / 0.4433 V | 2.6468 V (+0.1309 V) |
| BN_AND2_2 | tt_025C_1v80 | 1.9229 V | 1.9229 V | 2.5253 V | Vgb off +0.58 V (X0 g BOOTB) | 2.3570 V | -1.8057 V / 0.4750 V | 2.7089 V (+0.1648 V) |
| BN_AND2_2 | ss_100C_1v80 | 1.8874 V | 1.8874 V | 2.5131 V | Vgb off +0.56 V (X5 g BOOTB) | 2.2868 V | -1.8064 V / 0.4426 V | 2.6517 V (+0.1423 V) |
| BN_AND3_1 | tt_025C_1v80 | 2.2082 V | 2.2081 V | 2.5466 V | Vgs on +0.26 V (X17 g phi2), Vgd on +0.26 V (X17 g phi2), Vgb off +0.60 V (X15 g BOOTB) | 2.2332 V | -1.8127 V / 0.5363 V | 2.7387 V (+0.1850 V) |
| BN_AND3_1 | ss_100C_1v80 | 2.0827 V | 2.0827 V | 2.5145 V | Vgs on +0.13 V (X17 g phi2), Vgd on +0.13 V (X5 g phi2), Vgb off +0.56 V (X15 g BOOTB) | 2.1456 V | -1.8173 V / 0.4839 V | 2.7127 V (+0.1895 V) |
| BN_AO21_1 | tt_025C_1v80 | 2.1249 V | 2.1249 V | 2.5314 V | Vgs on +0.17 V (X13 g phi2), Vgd on +0.17 V (X6 g phi2), Vgb off +0.58 V (X21 g BOOT) | 2.3088 V | -1.8150 V / 0.5063 V | 2.7476 V (+0.1960 V) |
| BN_AO21_1 | ss_100C_1v80 | 2.0585 V | 2.0586 V | 2.5196 V | Vgs on +0.11 V (X13 g phi2), Vgd on +0.11 V (X6 g phi2), Vgb off +0.57 V (X3 g BOOTB) | 2.2011 V | -1.8158 V / 0.4683 V | 2.7244 V (+0.2049 V) |
| BN_BUF_1 | tt_025C_1v80 | 1.9041 V | 1.9041 V | 2.5116 V | Vgb off +0.56 V (X7 g BOOTB) | 2.1075 V | -1.8014 V / 0.3462 V | 2.6421 V (+0.0999 V) |
| BN_BUF_1 | ss_100C_1v80 | 1.9043 V | 1.9043 V | 2.4817 V | Vgb off +0.53 V (X7 g BOOTB) | 2.0951 V | -1.7998 V / 0.3162 V | 2.5749 V (+0.0697 V) |
| BN_BUF_2 | tt_025C_1v80 | 1.8228 V | 1.8228 V | 2.5150 V | Vgb off +0.57 V (X7 g BOOTB) | 2.0522 V | -1.8014 V / 0.1767 V | 2.6519 V (+0.1109 V) |
| BN_BUF_2 | ss_100C_1v80 | 1.8294 V | 1.8294 V | 2.4923 V | Vgb off +0.54 V (X7 g BOOTB) | 1.9693 V | -1.8003 V / 0.1728 V | 2.5908 V (+0.0891 V) |
| BN_BUF_4 | tt_025C_1v80 | 1.8541 V | 1.8541 V | 2.5296 V | Vgb off +0.58 V (X6 g BOOTB) | 2.0875 V | -1.8016 V / 0.1778 V | 2.6620 V (+0.1198 V) |
| BN_BUF_4 | ss_100C_1v80 | 1.8559 V | 1.8559 V | 2.5022 V | Vgb off +0.55 V (X6 g BOOTB) | 2.0042 V | -1.8004 V / 0.1593 V | 2.5991 V (+0.0951 V) |
| BN_MAJ3_1 | tt_025C_1v80 | 1.9846 V | 1.9846 V | 2.5334 V | Vgs on +0.03 V (X25 g phi2), Vgd on +0.03 V (X25 g phi2), Vgb off +0.58 V (X12 g BOOTB) | 2.0861 V | -1.8087 V / 0.3682 V | 2.6948 V (+0.1411 V) |
| BN_MAJ3_1 | ss_100C_1v80 | 1.9846 V | 1.9846 V | 2.5055 V | Vgs on +0.03 V (X25 g phi2), Vgd on +0.03 V (X25 g phi2), Vgb off +0.56 V (X17 g BOOT) | 2.0681 V | -1.8092 V / 0.3365 V | 2.6447 V (+0.1233 V) |
| BN_XOR2_1 | tt_025C_1v80 | 1.9105 V | 1.9104 V | 2.5375 V | Vgb off +0.59 V (X2 g BOOT) | 2.0855 V | -1.8040 V / 0.3728 V | 2.6929 V (+0.1494 V) |
| BN_XOR2_1 | ss_100C_1v80 | 1.9083 V | 1.9082 V | 2.4863 V | Vgb off +0.54 V (X2 g BOOT) | 2.0654 V | -1.8040 V / 0.3511 V | 2.6344 V (+0.1251 V) |
| BN_XOR2_2 | tt_025C_1v80 | 1.8654 V | 1.8653 V | 2.5493 V | Vgb off +0.60 V (X0 g BOOTB) | 1.9166 V | -1.8065 V / 0.3165 V | 2.7094 V (+0.1655 V) |
| BN_XOR2_2 | ss_100C_1v80 | 1.8686 V | 1.8684 V | 2.5006 V | Vgb off +0.55 V (X4 g BOOT) | 1.9216 V | -1.8059 V / 0.2917 V | 2.6600 V (+0.1503 V) |
| BN_XOR3_1 | tt_025C_1v80 | 1.9948 V | 1.9948 V | 2.5180 V | Vgs on +0.04 V (X10 g phi2), Vgd on +0.04 V (X10 g phi2), Vgb off +0.57 V (X4 g BOOTB) | 2.0771 V | -1.8037 V / 0.3640 V | 2.6132 V (+0.0653 V) |
| BN_XOR3_1 | ss_100C_1v80 | 1.9933 V | 1.9933 V | 2.5021 V | Vgs on +0.04 V (X10 g phi2), Vgd on +0.04 V (X10 g phi2), Vgb off +0.55 V (X0 g BOOT) | 2.0600 V | -1.8033 V / 0.3308 V | 2.5318 V (+0.0172 V) |
