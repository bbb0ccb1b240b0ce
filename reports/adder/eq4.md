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
| BN_AND2_1 BOOT | 1.36/1, 1.36/1 | 22.64 | 0.959 | 14.58 | 17.57 | 16.69 | 0.52/0.15 | 0.615 / 0.652 | 0.707 / 0.739 | 1.085 |
|  BOOTB | 1.36/1, 1.36/1 | 22.64 | 1.041 | 15.05 | 17.57 | 17.25 | 0.52/0.15 | 0.615 / 0.652 | 0.712 / 0.744 | 1.085 |
| BN_AND2_2 BOOT | 1.36/1.15, 1.36/1.15 | 26.04 | 0.950 | 16.68 | 20.13 | 18.89 | 0.52/0.15 | 0.615 / 0.652 | 0.707 / 0.738 | 1.085 |
|  BOOTB | 1.36/1.15, 1.36/1.15 | 26.04 | 1.032 | 17.21 | 20.13 | 19.53 | 0.52/0.15 | 0.615 / 0.652 | 0.712 / 0.744 | 1.085 |
| BN_AND3_1 BOOT | 1.36/1, 1.36/1 | 22.64 | 0.977 | 14.69 | 17.57 | 16.83 | 0.42/0.15 | 0.618 / 0.652 | 0.713 / 0.742 | 1.081 |
|  BOOTB | 1.36/1, 1.36/1 | 22.64 | 1.130 | 15.49 | 17.57 | 18.02 | 0.62/0.15 | 0.614 / 0.652 | 0.715 / 0.749 | 1.087 |
| BN_AO21_1 BOOT | 1.36/1, 1.36/1 | 22.64 | 1.097 | 15.34 | 17.57 | 17.47 | 0.42/0.15 | 0.618 / 0.652 | 0.720 / 0.750 | 1.081 |
|  BOOTB | 1.36/1, 1.36/1 | 22.64 | 1.013 | 14.90 | 17.57 | 17.44 | 0.62/0.15 | 0.614 / 0.652 | 0.709 / 0.742 | 1.087 |
| BN_BUF_1 BOOT | 1.36/1, 1.36/1 | 22.64 | 0.951 | 14.54 | 17.57 | 16.60 | 0.42/0.15 | 0.618 / 0.652 | 0.711 / 0.741 | 1.081 |
|  BOOTB | 1.36/1, 1.36/1 | 22.64 | 0.952 | 14.54 | 17.57 | 16.60 | 0.42/0.15 | 0.618 / 0.652 | 0.711 / 0.741 | 1.081 |
| BN_BUF_2 BOOT | 1.36/1, 1.36/1 | 22.64 | 0.971 | 14.66 | 17.57 | 16.82 | 0.52/0.15 | 0.615 / 0.652 | 0.708 / 0.740 | 1.085 |
|  BOOTB | 1.36/1, 1.36/1 | 22.64 | 0.971 | 14.66 | 17.57 | 16.82 | 0.52/0.15 | 0.615 / 0.652 | 0.708 / 0.740 | 1.085 |
| BN_BUF_4 BOOT | 1.36/1, 1.36/1, 1.36/1 | 33.97 | 0.944 | 21.74 | 26.35 | 24.42 | 0.52/0.15 | 0.615 / 0.652 | 0.706 / 0.738 | 1.085 |
|  BOOTB | 1.36/1, 1.36/1, 1.36/1 | 33.97 | 0.945 | 21.75 | 26.35 | 24.42 | 0.52/0.15 | 0.615 / 0.652 | 0.706 / 0.738 | 1.085 |
| BN_MAJ3_1 BOOT | 1.36/1, 1.36/1 | 22.64 | 0.986 | 14.74 | 17.57 | 16.55 | 0.52/0.15 | 0.615 / 0.652 | 0.709 / 0.741 | 1.085 |
|  BOOTB | 1.36/1, 1.36/1 | 22.64 | 0.956 | 14.57 | 17.57 | 16.26 | 0.52/0.15 | 0.615 / 0.652 | 0.707 / 0.739 | 1.085 |
| BN_XOR2_1 BOOT | 1.36/1, 1.36/1 | 22.64 | 0.976 | 14.69 | 17.57 | 16.41 | 0.52/0.15 | 0.615 / 0.652 | 0.708 / 0.740 | 1.085 |
|  BOOTB | 1.36/1, 1.36/1 | 22.64 | 0.920 | 14.34 | 17.57 | 16.17 | 0.52/0.15 | 0.615 / 0.652 | 0.705 / 0.736 | 1.085 |
| BN_XOR2_2 BOOT | 1.36/1, 1.36/1 | 22.64 | 0.994 | 14.79 | 17.57 | 16.52 | 0.52/0.15 | 0.615 / 0.652 | 0.710 / 0.741 | 1.085 |
|  BOOTB | 1.36/1, 1.36/1 | 22.64 | 0.954 | 14.56 | 17.57 | 16.38 | 0.52/0.15 | 0.615 / 0.652 | 0.707 / 0.739 | 1.085 |
| BN_XOR3_1 BOOT | 1.36/1, 1.36/1 | 22.64 | 0.879 | 14.07 | 17.57 | 15.83 | 0.52/0.15 | 0.615 / 0.652 | 0.702 / 0.734 | 1.085 |
|  BOOTB | 1.36/1, 1.36/1 | 22.64 | 0.937 | 14.45 | 17.57 | 16.02 | 0.52/0.15 | 0.615 / 0.652 | 0.706 / 0.738 | 1.085 |

## Eq. 4 against the simulated energy per stage per cycle

Eq. 4 per event: mean of the two sides, Cg(0->Vpre) and the biased constant-current Vtn. Eq. 4 per cycle: per event times the output change rate. Ratio: simulated / Eq. 4 per cycle.

| cell | bench | Eq. 4 per event fJ (Vsb=0 Vtn) | Eq. 4 per event fJ (biased Vtn) | same with C_node fJ | same with Vdd - Vpre for Vtn fJ | output change rate | Eq. 4 per cycle fJ | simulated phi0+phi2+phi3 fJ/cycle | simulated / Eq. 4 per cycle |
|---|---|---|---|---|---|---|---|---|---|
| BN_AND2_1 | pass | 11.00 | 13.20 | 15.12 | 15.42 | 0.41 | 5.40 | 7.88-2.54+5.40 = 10.74 | 2.0 |
| BN_AND2_2 | pass | 12.58 | 15.08 | 17.10 | 17.88 | 0.41 | 6.17 | 8.30-2.54+6.41 = 12.18 | 2.0 |
| BN_AND3_1 | pass | 11.22 | 13.55 | 15.64 | 14.34 | 0.09 | 1.23 | 4.11-0.81+2.39 = 5.69 | 4.6 |
| BN_AO21_1 | pass | 11.24 | 13.58 | 15.67 | 14.33 | 0.27 | 3.70 | 4.79-0.90+9.32 = 13.21 | 3.6 |
| BN_BUF_1 | pass | 10.86 | 12.98 | 14.82 | 16.34 | 0.59 | 7.67 | 6.33-2.45+8.53 = 12.40 | 1.6 |
| BN_BUF_2 | pass | 10.89 | 13.02 | 14.94 | 15.97 | 0.59 | 7.69 | 6.25-2.41+9.06 = 12.90 | 1.7 |
| BN_BUF_4 | pass | 16.15 | 19.25 | 21.62 | 24.71 | 0.59 | 11.38 | 8.81-3.06+12.67 = 18.41 | 1.6 |
| BN_MAJ3_1 | pass | 10.89 | 13.02 | 14.57 | 15.97 | 0.45 | 5.92 | 1.74-0.20+15.86 = 17.39 | 2.9 |
| BN_XOR2_1 | pass | 10.78 | 12.85 | 14.43 | 16.40 | 0.50 | 6.43 | 2.21-0.62+13.73 = 15.33 | 2.4 |
| BN_XOR2_2 | pass | 10.90 | 13.04 | 14.61 | 15.91 | 0.50 | 6.52 | 2.26-0.61+14.65 = 16.30 | 2.5 |
| BN_XOR3_1 | pass | 10.59 | 12.57 | 14.03 | 17.12 | 0.45 | 5.71 | 1.59-0.14+15.89 = 17.34 | 3.0 |

## Reading (from the numbers above)

- Cg over the precharge step is 0.62-0.68 of W*L*Cox (0 -> VDD: 0.77-0.78): below Vt the gate sees only depletion and overlap, and the model's inversion charge sits below the oxide.
- The whole bootstrap node is 1.11-1.17 x Cg: the pass gate dominates it, as the paper assumes.
- The bench precharges the node to 0.88-1.13 V against a self-consistent Vdd - Vt(Vs) of 1.08-1.09 V: the constant-current Vt (the drop at 100 nA/square, settled) is not the drop a node charged within one phase through its series control path is left with; that drop, Vdd - Vpre, is 0.67-0.92 V against Vtn 0.70-0.72 V at the same bias (Eq. 4 with it: column 'Vdd - Vpre').
- Eq. 4 (per output change, times the bench's change rate) accounts for 22-62 % of the simulated energy per cycle. The rest is E_ofb and what Eq. 4 leaves out; not separated here, the candidates are the logic networks' internal nodes charged from phi3 and dumped to VGND and the non-adiabatic part of the output transfer at 25 MHz.

Run time 117.9 s (bench, Cg, C_node and Vt decks, one ngspice at a time).
