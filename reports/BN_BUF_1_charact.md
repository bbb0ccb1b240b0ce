# BN_BUF_1 characterisation (schematic, hand-written netlist)

Sizes: pass M1/M6 = 2 parallel fingers each (XM1A/B, XM6A/B) W=0.65 L=1.0; control M2-M5, M7-M10 W=0.42 L=0.15.

Sizing sweep, chain of 8 (stage k on phi k%4), 3 fF wire + next stage gates, 25 MHz (build/sizing, not committed).
Levels: minimum OUT high of stage 1 | stage 8; gain = (A at mid phi0-high - A at phi0 start)/VDD.

| pass device        | tt 1.8 V s1 / s8            | ss 100C 1.8 V s1 / s8      | ss 100C 1.6 V s1 / s8 |
|--------------------|-----------------------------|----------------------------|-----------------------|
| 1x 0.65/0.15       | 0.95 / 0.13 (gain 0.22)     | 0.89 / 0.11                | 0.57 / 0.05           |
| 1x 0.65/0.5        | 1.77 / 0.06 (0.76)          | 1.72 / 0.06                | 1.16 / 0.02           |
| 1x 0.65/1.0        | 1.80 / 1.80 (0.87)          | 1.80 / 1.42 (s8 gain 0.68) | 1.49 / 0.00           |
| 2x 0.65/0.5        | 1.80 / 1.80 (0.86)          | 1.80 / 1.80 (0.86)         | 1.52 / 0.02           |
| **2x 0.65/1.0**    | 1.80 / 1.80 (0.92), A 2.66-2.76 V | 1.80 / 1.80 (0.92), A 2.60-2.73 V | 1.59 / 0.03 (collapses at stage 3-4) |

Bench (`python -m yoboot.charact.bench`, LFSR 24 cycles, driver/load = schematic BN_BUF_1):

| corner        | fmax (25/35/50/70/100 MHz steps) | E/cycle @25 MHz phi0/phi2/phi3 (fJ) | boot peak min | gate oxide max |
|---------------|------|------------------------|--------|--------|
| tt_025C_1v80  | 70 MHz  | 0.27 / 0.05 / 5.95 = 6.27 | 2.65 V | 2.77 V (XM1A g-b) |
| ss_100C_1v80 (extra) | 50 MHz | 0.53 / 0.05 / 5.75 = 6.33 | 2.58 V | 2.73 V |
| ss_100C_1v60  | fails at 25 MHz (OUT high 1.21 V) | - | 1.84 V | 2.30 V |

Gate-oxide stress exceeds the documented model validity of sky130_fd_pr__nfet_01v8_lvt
(VGS 0 to 1.95 V, google/skywater-pdk docs/rules/device-details/nfet_01v8_lvt/index.rst); open issue.
