# Yoboot library summary

Areas beside the kit counterpart and beside counterpart + latch (a BN stage is also a pipeline latch); function on the extracted netlist at 25 MHz.

| cell | width um | area um2 | kit cell | x kit | x (kit + latch) | Magic tap/array | KLayout | LVS | tt | ss_100C_1v80 | fmax tt/ss | energy tt fJ/cycle |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| BN_AND2_1 | 14.72 | 40.04 | and2_1 | 6.4 | 1.88 | 0/0 | 0 | match | pass | pass | 35 MHz/25 MHz | 11.776 |
| BN_BUF_1 | 11.04 | 30.03 | buf_1 | 8.0 | 1.60 | 0/0 | 0 | match | pass | pass | 35 MHz/25 MHz | 13.621 |
| BN_BUF_2 | 11.04 | 30.03 | buf_2 | 6.0 | 1.50 | 0/0 | 0 | match | pass | pass | 35 MHz/25 MHz | 14.101 |
| BN_BUF_4 | 13.34 | 36.28 | buf_4 | 4.8 | 1.61 | 0/0 | 0 | match | pass | pass | 35 MHz/25 MHz | 19.835 |
