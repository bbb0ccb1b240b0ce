# Equation 4 of the paper against the simulated energy per stage

Yoo & Kang, Eq. 4: E_BNCRL ~= 1/2 Cg Vtn (Vtn + Vdd) + E_ofb (Cg: gate capacitance of the bootstrapped transistor, Vtn: threshold of the isolation transistor, E_ofb: non-adiabatic precharge of the bootstrap node, not modelled here).  Evaluated at 1.8 V, tt_025C_1v80, from values measured by ngspice (`python -m yoboot.adder.eq4`, `src/yoboot/adder/eq4.py`).

## Methods

- **Cg**: the bootstrapped transistor of each bootstrap node is the set of devices in the Magic-extracted netlist (`build/ext/<CELL>.pex.spice`, R+C) with that node on the gate and phi0 on the channel (M1 = its fingers). Those instance lines, with their extracted W/L/AD/AS/PD/PS, are simulated alone: source, drain and bulk at 0 V, gate ramped from 0 V over 20 ns (quasi-static); Cg = charge delivered by the gate source / step. The step is the node's precharge level in the bench (the charge Eq. 4 counts as lost); the 0 -> VDD value is given for reference. W*L*Cox: drawn finger area times Cox = 8.32 fF/um2 (epsrox 3.9, toxe 4.148 nm (models_fet.spice)).
- **C_node**: the whole bootstrap node of the extracted cell (node brought out as a port, all pins held, phi2 low so the node is isolated as when bootstrapped) ramped alike: Cg plus wiring, junctions and overlaps to held nodes.
- **Vtn**: each cell's isolation devices (gate phi2, channel terminal on a bootstrap node) at their drawn W/L from the schematic, nfet_01v8_lvt, DC sweep of Vgs at Vds = 50 mV, bulk at 0 V. Constant current: Vgs at Id = 100 nA * W/L (log-interpolated); max-gm: Vgs(gm max) - Id/gm - Vds/2. Without source bias (Vsb = 0) and with the source at the node's precharge level in the bench (the isolation device's source while it precharges the node; bulk at VNB = 0). Eq. 4 below uses the constant-current Vtn at that bias. Self-consistent Vs = Vdd - Vt(Vs) from a 0.1 V Vsb grid is given as a check of the bench's precharge level.
- **Simulated energy**: the library's function bench (`yoboot.charact.bench`) rerun at 25 MHz on the same extracted netlists: reference BN_BUF_1 driver and load stages, 3 fF per net, pseudo-random inputs; energy of the stage's own phi0, phi2, phi3 sources integrated over whole cycles (recovered charge counted), per cycle. The output change rate is the fraction of those cycles whose output differs from the cycle before (the gate charge of Eq. 4 is discharged once per change).

## Measured values (per bootstrap node: OUT side BOOT / OUTB side BOOTB)

| cell | pass fingers W/L um | W*L*Cox fF | precharge V | Cg(0->Vpre) fF | Cg(0->VDD) fF | C_node fF | isolation W/L | Vtn Vsb=0 cc / gm V | Vtn at Vpre cc / gm V | self-consistent Vs V |
|---|---|---|---|---|---|---|---|---|---|---|
| BN_AND2_1 BOOT | 1.36/1, 1.36/1 | 22.64 | 0.953 | 14.55 | 17.57 | 17.74 | 0.52/0.15 | 0.615 / 0.652 | 0.707 / 0.739 | 1.085 |
|  BOOTB | 1.36/1, 1.36/1 | 22.64 | 1.034 | 15.01 | 17.57 | 18.45 | 0.52/0.15 | 0.615 / 0.652 | 0.712 / 0.744 | 1.085 |
| BN_AND2_2 BOOT | 1.36/1.15, 1.36/1.15 | 26.04 | 0.945 | 16.64 | 20.13 | 20.01 | 0.52/0.15 | 0.615 / 0.652 | 0.706 / 0.738 | 1.085 |
|  BOOTB | 1.36/1.15, 1.36/1.15 | 26.04 | 1.026 | 17.17 | 20.13 | 20.81 | 0.52/0.15 | 0.615 / 0.652 | 0.712 / 0.743 | 1.085 |
| BN_AND3_1 BOOT | 1.36/1, 1.36/1 | 22.64 | 0.973 | 14.67 | 17.57 | 18.08 | 0.42/0.15 | 0.618 / 0.652 | 0.712 / 0.742 | 1.081 |
|  BOOTB | 1.36/1, 1.36/1 | 22.64 | 1.127 | 15.48 | 17.57 | 19.40 | 0.62/0.15 | 0.614 / 0.652 | 0.715 / 0.749 | 1.087 |
| BN_AO21_1 BOOT | 1.36/1, 1.36/1 | 22.64 | 1.107 | 15.38 | 17.57 | 18.78 | 0.42/0.15 | 0.618 / 0.652 | 0.721 / 0.751 | 1.081 |
|  BOOTB | 1.36/1, 1.36/1 | 22.64 | 1.004 | 14.85 | 17.57 | 18.78 | 0.62/0.15 | 0.614 / 0.652 | 0.708 / 0.741 | 1.087 |
| BN_BUF_1 BOOT | 1.36/1, 1.36/1 | 22.64 | 0.946 | 14.50 | 17.57 | 17.82 | 0.42/0.15 | 0.618 / 0.652 | 0.710 / 0.740 | 1.081 |
|  BOOTB | 1.36/1, 1.36/1 | 22.64 | 0.946 | 14.51 | 17.57 | 17.81 | 0.42/0.15 | 0.618 / 0.652 | 0.711 / 0.740 | 1.081 |
| BN_BUF_2 BOOT | 1.36/1, 1.36/1 | 22.64 | 0.966 | 14.63 | 17.57 | 18.03 | 0.52/0.15 | 0.615 / 0.652 | 0.708 / 0.739 | 1.085 |
|  BOOTB | 1.36/1, 1.36/1 | 22.64 | 0.966 | 14.63 | 17.57 | 18.02 | 0.52/0.15 | 0.615 / 0.652 | 0.708 / 0.740 | 1.085 |
| BN_BUF_4 BOOT | 1.36/1, 1.36/1, 1.36/1 | 33.97 | 0.938 | 21.69 | 26.35 | 25.95 | 0.52/0.15 | 0.615 / 0.652 | 0.706 / 0.738 | 1.085 |
|  BOOTB | 1.36/1, 1.36/1, 1.36/1 | 33.97 | 0.939 | 21.70 | 26.35 | 25.95 | 0.52/0.15 | 0.615 / 0.652 | 0.706 / 0.738 | 1.085 |
| BN_MAJ3_1 BOOT | 1.36/1, 1.36/1 | 22.64 | 0.990 | 14.77 | 17.57 | 17.61 | 0.52/0.15 | 0.615 / 0.652 | 0.709 / 0.741 | 1.085 |
|  BOOTB | 1.36/1, 1.36/1 | 22.64 | 0.950 | 14.53 | 17.57 | 17.18 | 0.52/0.15 | 0.615 / 0.652 | 0.707 / 0.738 | 1.085 |
| BN_XOR2_1 BOOT | 1.36/1, 1.36/1 | 22.64 | 0.968 | 14.64 | 17.57 | 17.30 | 0.52/0.15 | 0.615 / 0.652 | 0.708 / 0.740 | 1.085 |
|  BOOTB | 1.36/1, 1.36/1 | 22.64 | 0.914 | 14.31 | 17.57 | 17.12 | 0.52/0.15 | 0.615 / 0.652 | 0.704 / 0.736 | 1.085 |
| BN_XOR2_2 BOOT | 1.36/1, 1.36/1 | 22.64 | 0.986 | 14.75 | 17.57 | 17.39 | 0.52/0.15 | 0.615 / 0.652 | 0.709 / 0.741 | 1.085 |
|  BOOTB | 1.36/1, 1.36/1 | 22.64 | 0.949 | 14.53 | 17.57 | 17.33 | 0.52/0.15 | 0.615 / 0.652 | 0.707 / 0.738 | 1.085 |
| BN_XOR3_1 BOOT | 1.36/1, 1.36/1 | 22.64 | 0.874 | 14.04 | 17.57 | 16.79 | 0.52/0.15 | 0.615 / 0.652 | 0.702 / 0.733 | 1.085 |
|  BOOTB | 1.36/1, 1.36/1 | 22.64 | 0.957 | 14.57 | 17.57 | 16.79 | 0.52/0.15 | 0.615 / 0.652 | 0.707 / 0.739 | 1.085 |

## Eq. 4 against the simulated energy per stage per cycle

Eq. 4 per event: mean of the two sides, Cg(0->Vpre) and the biased constant-current Vtn. Eq. 4 per cycle: per event times the output change rate. Ratio: simulated / Eq. 4 per cycle.

| cell | bench | Eq. 4 per event fJ (Vsb=0 Vtn) | Eq. 4 per event fJ (biased Vtn) | same with C_node fJ | same with Vdd - Vpre for Vtn fJ | output change rate | Eq. 4 per cycle fJ | simulated phi0+phi2+phi3 fJ/cycle | simulated / Eq. 4 per cycle |
|---|---|---|---|---|---|---|---|---|---|
| BN_AND2_1 | pass | 10.98 | 13.16 | 16.11 | 15.53 | 0.41 | 5.38 | 7.94-2.38+6.22 = 11.79 | 2.2 |
| BN_AND2_2 | pass | 12.56 | 15.04 | 18.15 | 18.01 | 0.41 | 6.15 | 8.36-2.38+7.26 = 13.25 | 2.2 |
| BN_AND3_1 | pass | 11.21 | 13.52 | 16.81 | 14.41 | 0.09 | 1.23 | 3.92-0.62+2.83 = 6.12 | 5.0 |
| BN_AO21_1 | pass | 11.24 | 13.58 | 16.86 | 14.32 | 0.27 | 3.70 | 4.36-0.70+10.99 = 14.66 | 4.0 |
| BN_BUF_1 | pass | 10.83 | 12.94 | 15.88 | 16.45 | 0.59 | 7.64 | 6.62-2.41+9.42 = 13.63 | 1.8 |
| BN_BUF_2 | pass | 10.86 | 12.98 | 16.00 | 16.07 | 0.59 | 7.67 | 6.52-2.36+9.96 = 14.11 | 1.8 |
| BN_BUF_4 | pass | 16.11 | 19.19 | 22.96 | 24.87 | 0.59 | 11.34 | 9.08-3.00+13.78 = 19.86 | 1.8 |
| BN_MAJ3_1 | pass | 10.88 | 13.01 | 15.44 | 16.00 | 0.45 | 5.91 | 1.64-0.13+18.27 = 19.77 | 3.3 |
| BN_XOR2_1 | pass | 10.75 | 12.81 | 15.23 | 16.52 | 0.50 | 6.40 | 2.05-0.48+15.04 = 16.61 | 2.6 |
| BN_XOR2_2 | pass | 10.87 | 12.99 | 15.41 | 16.04 | 0.50 | 6.50 | 2.06-0.47+16.08 = 17.67 | 2.7 |
| BN_XOR3_1 | pass | 10.62 | 12.62 | 14.81 | 16.98 | 0.45 | 5.74 | 1.29-0.02+16.33 = 17.60 | 3.1 |

## Reading (from the numbers above)

- Cg over the precharge step is 0.62-0.68 of W*L*Cox (0 -> VDD: 0.77-0.78): below Vt the gate sees only depletion and overlap, and the model's inversion charge sits below the oxide.
- The whole bootstrap node is 1.15-1.26 x Cg: the pass gate dominates it, as the paper assumes.
- The bench precharges the node to 0.87-1.13 V against a self-consistent Vdd - Vt(Vs) of 1.08-1.09 V: the constant-current Vt (the drop at 100 nA/square, settled) is not the drop a node charged within one phase through its series control path is left with; that drop, Vdd - Vpre, is 0.67-0.93 V against Vtn 0.70-0.72 V at the same bias (Eq. 4 with it: column 'Vdd - Vpre').
- Eq. 4 (per output change, times the bench's change rate) accounts for 20-57 % of the simulated energy per cycle. The rest is E_ofb and what Eq. 4 leaves out; not separated here, the candidates are the logic networks' internal nodes charged from phi3 and dumped to VGND and the non-adiabatic part of the output transfer at 25 MHz.

Run time 235.7 s (bench, Cg, C_node and Vt decks, one ngspice at a time).
