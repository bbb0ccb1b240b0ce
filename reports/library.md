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
