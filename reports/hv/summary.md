# HV (thick-oxide) stages on 4.07 um rows (unithv), tap cell TAP_HV

| cell | width um | area um2 | Magic tapped | Magic array | KLayout | LVS |
|---|---|---|---|---|---|---|
| BN_AND2_1_HV | 19.68 | 80.098 | 0 | 0 | 0 | match |
| BN_BUF_1_HV | 15.84 | 64.469 | 0 | 0 | 0 | match |
| BN_XOR2_1_HV | 18.24 | 74.237 | 0 | 0 | 0 | match |

Buffers: a chain of 8 (stage 0 driven by ideal dual-rail pulses, energy the mean of stages 1-7); logic stages: one stage between buffer stages (inputs from BN_BUF_1_HV schematic drivers). 25 MHz, power clocks 0..VDD; tt = 25 C, ss = 100 C:

| cell | netlist, corner, VDD | verdict | function (levels) | stages with full levels | stage-0 OUT high min V | OUT high min V | OUT low max V | bootstrap peak V | bootstrap gain min (> 0.9) | BOOT oxide max V | energy fJ/cycle/stage |
|---|---|---|---|---|---|---|---|---|---|---|---|
| BN_AND2_1_HV | schematic tt 3.3V | PASS | ok | 1/1 | 3.1972 | 3.1972 | 0.1269 | 4.6827..5.1623 | 0.9258 | 5.162 | 40.797 |
| BN_AND2_1_HV | schematic tt 5V | PASS | ok | 1/1 | 5.0 | 5.0 | 0.1761 | 7.7653..8.2787 | 0.9361 | 8.279 | 106.788 |
| BN_AND2_1_HV | extracted tt 3.3V | FAIL | wrong | 0/1 | 2.0931 | 2.0931 | 0.1793 | 3.3728..4.5463 | 0.5556 | 4.546 | 45.873 |
| BN_AND2_1_HV | extracted tt 5V | FAIL | ok | 1/1 | 4.9982 | 4.9982 | 0.2655 | 7.0008..7.5817 | 0.7978 | 7.582 | 111.737 |
| BN_AND2_1_HV | extracted ss 3.3V | FAIL | wrong | 0/1 | 1.8767 | 1.8767 | 0.1682 | 3.0387..4.4804 | 0.5069 | 4.48 | 46.464 |
| BN_AND2_1_HV | extracted ss 5V | FAIL | ok | 1/1 | 4.9849 | 4.9849 | 0.2502 | 6.7929..7.5276 | 0.7979 | 7.528 | 110.862 |
| BN_BUF_1_HV | schematic tt 3.3V | PASS | ok | 8/8 | 3.3 | 3.2995 | -0.1874 | 4.8224..5.0767 | 0.9258 | 5.077 | 57.502 |
| BN_BUF_1_HV | schematic tt 5V | PASS | ok | 8/8 | 5.0 | 5.0 | -0.1422 | 7.923..8.1904 | 0.9358 | 8.19 | 151.808 |
| BN_BUF_1_HV | extracted tt 3.3V | FAIL | wrong | 0/8 | 2.3508 | -0.0569 | 0.3723 | 0.5669..4.2934 | 0.0818 | 4.293 | 11.154 |
| BN_BUF_1_HV | extracted tt 3.6V | FAIL | wrong | 0/8 | 2.9331 | 0.0967 | 0.5147 | 0.1309..4.9917 | 0.0616 | 4.992 | 23.544 |
| BN_BUF_1_HV | extracted tt 4V | FAIL | wrong | 1/8 | 3.7336 | -0.2453 | 3.2808 | 0.0619..5.7587 | 0.0256 | 5.759 | 75.458 |
| BN_BUF_1_HV | extracted tt 4.4V | FAIL | ok | 8/8 | 4.3742 | 4.3478 | -0.2114 | 6.1067..6.4423 | 0.7928 | 6.442 | 135.309 |
| BN_BUF_1_HV | extracted tt 5V | FAIL | ok | 8/8 | 4.9972 | 4.9971 | -0.1803 | 7.1673..7.4636 | 0.796 | 7.464 | 180.078 |
| BN_BUF_1_HV | extracted ss 3.3V | FAIL | wrong | 0/8 | 2.2286 | -0.0464 | 0.3563 | 0.4464..4.2169 | 0.077 | 4.217 | 10.993 |
| BN_BUF_1_HV | extracted ss 5V | FAIL | ok | 8/8 | 4.9929 | 4.992 | -0.0094 | 7.0028..7.3818 | 0.7961 | 7.382 | 178.657 |
| BN_XOR2_1_HV | schematic tt 3.3V | PASS | ok | 1/1 | 3.2867 | 3.2867 | 0.1417 | 4.7795..5.1264 | 0.9384 | 5.126 | 49.212 |
| BN_XOR2_1_HV | schematic tt 5V | PASS | ok | 1/1 | 5.0 | 5.0 | 0.1932 | 7.8454..8.2806 | 0.9473 | 8.281 | 129.724 |
| BN_XOR2_1_HV | extracted tt 3.3V | FAIL | wrong | 0/1 | 2.3606 | 2.3606 | 0.1829 | 3.6895..4.6155 | 0.6464 | 4.616 | 69.012 |
| BN_XOR2_1_HV | extracted tt 5V | FAIL | ok | 1/1 | 4.9996 | 4.9996 | 0.2664 | 7.1906..7.6389 | 0.8313 | 7.639 | 169.446 |
| BN_XOR2_1_HV | extracted ss 3.3V | FAIL | wrong | 0/1 | 2.1565 | 2.1565 | 0.1733 | 3.3836..4.5479 | 0.6025 | 4.548 | 69.584 |
| BN_XOR2_1_HV | extracted ss 5V | FAIL | ok | 1/1 | 4.9988 | 4.9988 | 0.254 | 7.0031..7.5705 | 0.8315 | 7.571 | 168.433 |

Extracted buffer chains at tt, 25 MHz, with the extra supplies 3.6, 4, 4.4 V (reported, not a verdict): full levels through all 8 stages from
- BN_BUF_1_HV: 4.4 V
