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
| BN_AND2_1_HV | extracted tt 3.3V | FAIL | wrong | 0/1 | 2.4249 | 2.4249 | 0.2061 | 3.7709..4.8503 | 0.6682 | 4.85 | 41.046 |
| BN_AND2_1_HV | extracted tt 5V | FAIL | ok | 1/1 | 4.9994 | 4.9994 | 0.3027 | 7.2828..7.7603 | 0.8199 | 7.76 | 116.012 |
| BN_AND2_1_HV | extracted ss 3.3V | FAIL | wrong | 0/1 | 2.1877 | 2.1877 | 0.1921 | 3.4198..4.7959 | 0.6125 | 4.796 | 41.427 |
| BN_AND2_1_HV | extracted ss 5V | FAIL | ok | 1/1 | 4.9986 | 4.9986 | 0.2816 | 7.1174..7.7222 | 0.8503 | 7.722 | 103.842 |
| BN_BUF_1_HV | schematic tt 3.3V | PASS | ok | 8/8 | 3.3 | 3.2995 | -0.1874 | 4.8224..5.0767 | 0.9258 | 5.077 | 57.502 |
| BN_BUF_1_HV | schematic tt 5V | PASS | ok | 8/8 | 5.0 | 5.0 | -0.1422 | 7.923..8.1904 | 0.9358 | 8.19 | 151.808 |
| BN_BUF_1_HV | extracted tt 3.3V | FAIL | wrong | 0/8 | 2.7286 | -0.1502 | 1.0651 | 0.125..4.7322 | 0.0366 | 4.732 | 18.172 |
| BN_BUF_1_HV | extracted tt 3.6V | FAIL | wrong | 1/8 | 3.3838 | -0.2674 | 3.3517 | 0.1016..5.3092 | 0.0323 | 5.309 | 54.751 |
| BN_BUF_1_HV | extracted tt 4V | FAIL | ok | 8/8 | 3.9875 | 3.983 | -0.1695 | 5.7395..6.0122 | 0.8494 | 6.012 | 101.169 |
| BN_BUF_1_HV | extracted tt 4.4V | FAIL | ok | 8/8 | 4.3972 | 4.3971 | -0.1346 | 6.447..6.7134 | 0.852 | 6.713 | 125.813 |
| BN_BUF_1_HV | extracted tt 5V | FAIL | ok | 8/8 | 4.9986 | 4.9985 | -0.0769 | 7.4856..7.7693 | 0.8548 | 7.769 | 167.651 |
| BN_BUF_1_HV | extracted ss 3.3V | FAIL | wrong | 0/8 | 2.5936 | -0.0792 | 0.978 | 0.1316..4.6702 | 0.0389 | 4.67 | 16.526 |
| BN_BUF_1_HV | extracted ss 5V | FAIL | ok | 8/8 | 4.9973 | 4.9973 | 0.1076 | 7.3401..7.6936 | 0.8557 | 7.694 | 166.113 |
| BN_XOR2_1_HV | schematic tt 3.3V | PASS | ok | 1/1 | 3.2867 | 3.2867 | 0.1417 | 4.7795..5.1264 | 0.9384 | 5.126 | 49.212 |
| BN_XOR2_1_HV | schematic tt 5V | PASS | ok | 1/1 | 5.0 | 5.0 | 0.1932 | 7.8454..8.2806 | 0.9473 | 8.281 | 129.724 |
| BN_XOR2_1_HV | extracted tt 3.3V | FAIL | wrong | 0/1 | 2.7022 | 2.7022 | 0.2115 | 4.0954..4.8879 | 0.762 | 4.888 | 62.414 |
| BN_XOR2_1_HV | extracted tt 5V | FAIL | ok | 1/1 | 4.9997 | 4.9997 | 0.3055 | 7.4553..7.9227 | 0.8806 | 7.923 | 157.103 |
| BN_XOR2_1_HV | extracted ss 3.3V | FAIL | wrong | 0/1 | 2.4771 | 2.4771 | 0.1991 | 3.7672..4.8318 | 0.7105 | 4.832 | 62.867 |
| BN_XOR2_1_HV | extracted ss 5V | FAIL | ok | 1/1 | 4.9995 | 4.9995 | 0.2897 | 7.2763..7.8598 | 0.8816 | 7.86 | 155.984 |

Extracted buffer chains at tt, 25 MHz, with the extra supplies 3.6, 4, 4.4 V (reported, not a verdict): full levels through all 8 stages from
- BN_BUF_1_HV: 4 V
