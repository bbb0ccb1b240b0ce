# R+C extraction: the capacitance on the bootstrap nodes

The BN_BUF_1, BN_BUF_2 and BN_BUF_4 figures below are of their layouts before issue 18 (the precharge
device then had the data on its gate); the regenerated BN_BUF_1 carries 1.99 fF between BOOT and the named
nets (reports/bn_buf_variants.md, its overlay).

Question: the R+C netlist (`magic_extract.tcl`: `extract do resistance`, `extresist all`,
`ext2spice extresist on`, `cthresh 0`) put 1.64 fF from BOOT to substrate in BN_BUF_1 where the
plain extraction puts 0.38 fF. Which one is right?

Answer: the plain one. The R+C netlist counted every coupling capacitance of a node twice, once
between the two nodes and once more to substrate. Diffusion (junction) capacitance was not
duplicated. Fixed in `src/yoboot/extract/res_ext_caps.tcl`; checked by `tests/test_extract_caps.py`.

## BOOT of BN_BUF_1, item by item (aF)

The same `.ext` (one `extract do resistance; extract all`) goes to `ext2spice` twice, plain and
with extresist. Lists made with `python -m yoboot.extract.capcheck <CELL>.ext <netlist> BOOT`.

| item | geometry | plain netlist | R+C netlist before | R+C after the fix |
|---|---|---|---|---|
| substrate (`node "BOOT" ... 382.419`) | poly over field 1.23 um2, its edges; li1 0.66 um2 / 8.05 um, less what met1 shields | 382.4 on BOOT | 382.4 on BOOT | 382.4 on BOOT |
| couplings, 12 nodes (phi0 233.5, INB 201.6, VGND 170.0, IN 136.7, phi2 126.6, VPB 120.2, phi3 117.6, OUT 93.8, BOOTB 37.5, VPWR 13.2, a_335_74# 4.1, a_177_74# 2.2) | met1 bars crossing the pass gates and BOOT poly, li1 neighbours | 1257.0 between the nodes | 1250.7 (the 6.3 to a_177_74#/a_335_74# dropped: extresist killed those nodes) | 1257.0 (the two to killed nodes on their sub-nodes) |
| the same couplings again, to substrate | none | - | 1257.0: BOOT 145.4, BOOT.n1 335.0, BOOT.t2 (X3 gate) 470.6, BOOT.t3 (X1 gate) 266.5, BOOT.n0 22.1, BOOT.t0 8.8, BOOT.t1 8.8 | - |
| X0 drain, X6 source | BOOT diffusion 0.1176 um2, 1.40 um (KLayout) | ad=as=0.0588, pd=ps=0.7 | same | same |
| X1, X3 gates | 2 x 1.36 x 1.0 um2 | W=1.36 L=1 | same | same |
| **capacitors on BOOT** | | **1639.5** | **2890.2** | **1639.5** |

Where the third row comes from: `resis/ResReadExt.c`, `ResReadCapacitor()` ("Coupling capacitors
are added twice, moving the capacitance to the substrate"; the flag is set on every `extresist`
run, no option) makes each node's extresist capacitance the sum of its couplings, which
`extresist` writes, spread by area, as `rnode` capacitance. The sums match to 0.01 aF for every
node of every cell (BOOT: 1257.04 coupling in the .ext, 1257.04 over its seven rnodes).
`ext2spice` writes those to substrate and keeps the .ext's substrate capacitance and couplings of
each node that kept its name. For a node extresist *killed* (all sub-nodes renamed, e.g.
`a_177_74#`), it drops the substrate capacitance and couplings and keeps only the grounded copy:
the killed nodes of the library carry 0 to 1264 aF of substrate capacitance per cell (ENTRY_2),
all of it lost before the fix. The same defect is RTimothyEdwards/magic#550 (open).

Junctions: the tech file's `extract` section has no area or perimeter capacitance for diffusion
("Rely on device models"); BOOT's diffusion (0.1176 um2, 1.40 um) is exactly the AD+AS and PD+PS
of X0/X6, identical in all three netlists. The pass gates' 2.72 um2 appears in the .ext poly
*resistance* class area (3.95 um2) but not in any capacitance.

## Independent checks

- Geometry with the kit's numbers (`python -m yoboot.extract.geomcap build/gds/BN_BUF_1.gds
  BN_BUF_1 1.245 0.37`: KLayout traces the net; tech-file area, perimeter, side-overlap and
  sidewall values): area terms alone 287 aF; every area, fringe, edge and sidewall term at its full
  unshielded value 2133 aF. Magic's 1639 aF lies between; the R+C netlist's 2890 aF is above even
  the unshielded sum. Kit `sky130_fd_sc_hd__inv_1`, input A (instantiated from the kit GDS): bounds
  25..346 aF, .ext 320 aF (134 substrate + 186 coupling), R+C before 506 aF.
- ngspice (`python -m yoboot.extract.nodecap <netlist> BN_BUF_1 BOOT`, 1 MHz AC into BOOT, all
  ports at DC): capacitors only 1.637 fF plain, 2.890 fF R+C before, 1.637 fF after. With the
  devices (their gate and junction capacitance from the model): 8.87 / 10.16 / 8.91 fF at
  BOOT = 0 V, 22.82 / 24.07 / 22.82 fF at BOOT = 1.2 V (pass devices on). Kit inv_1 A: 0.320
  plain, 0.506 R+C before.
- All 18 cells after the fix: `capcheck` finds no node whose substrate capacitance or coupling
  differs from the .ext; device lines, resistor lines and the LVS netlists are unchanged.
  Bootstrap nodes, capacitors total (aF), before -> after: BN_BUF_1 BOOT 2890 -> 1639, BN_AND2_1
  BOOT 2664 -> 1585, BN_AND3_1 BOOTB 3307 -> 1919, BN_MAJ3_1 BOOT 2492 -> 1464, BN_XOR3_1 BOOT
  2394 -> 1403, BN_BUF_4 BOOT 3740 -> 2145 (1.5-1.8x before).

## The fix

`yoboot_res_ext_caps` (Magic Tcl, run between `extresist all` and `ext2spice extresist on`)
rewrites only the capacitances of `<CELL>.res.ext`: a node that keeps its name gets no rnode
capacitance (its .ext substrate capacitance and couplings stay on it); a killed node gets its .ext
substrate capacitance and couplings on its sub-node with the most area. Resistor network, device
lines and sub-node names stay as extresist wrote them. The adder's flattened static reference
(`static_ref_pex.tcl`) uses the same rewrite (`equiv` aliases and a split substrate node handled).

## Effect on the function bench (all 11 BN stages, 24 cycles; before -> after)

| corner | fmax MHz | bootstrap peak min V | bootstrap gain min | OUT high min V | energy fJ/cycle | gate oxide max V |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 25-50 -> 50-70 | 2.33-2.47 -> 2.51-2.56 | 0.763-0.863 -> 0.855-0.909 | 1.70-1.80 -> 1.797-1.800 | -1.5 to -12.0 % | 2.66 -> 2.75 |
| ss_100C_1v80 | 25-35 -> 35-50 | 2.24-2.39 -> 2.43-2.49 | 0.737-0.845 -> 0.844-0.902 | 1.64-1.77 -> 1.79-1.80 | -2.1 to -12.7 % | 2.64 -> 2.73 |

BN_BUF_1: fmax 35 -> 50 MHz (tt), 25 -> 35 MHz (ss); bootstrap peak 2.404 -> 2.539 V (tt),
2.269 -> 2.452 V (ss); OUT high 1.765 -> 1.798 V (tt), 1.674 -> 1.793 V (ss). BN_AND3_1 (3 inputs):
fmax 35 -> 50 / 25 -> 35 MHz; bootstrap peak 2.358 -> 2.520 / 2.248 -> 2.449 V; OUT high
1.722 -> 1.799 / 1.643 -> 1.795 V. Every cell passes at 25 MHz at both corners. The higher
bootstrap raises the pass gates' oxide stress further beyond the documented 1.95 V.

## Thick-oxide variant (`make hv`, extracted benches, 25 MHz; bootstrap gain min before -> after)

| cell | tt 3.3 V | tt 5 V | ss 3.3 V | ss 5 V |
|---|---|---|---|---|
| BN_BUF_1_HV (8-stage chain) | 0.082 -> 0.037 (levels lost either way) | 0.796 -> 0.855 | 0.077 -> 0.039 (lost) | 0.796 -> 0.856 |
| BN_AND2_1_HV | 0.556 -> 0.668 | 0.798 -> 0.820 | 0.507 -> 0.613 | 0.798 -> 0.850 |
| BN_XOR2_1_HV | 0.646 -> 0.762 | 0.831 -> 0.881 | 0.603 -> 0.711 | 0.832 -> 0.882 |

The BN_BUF_1_HV chain keeps full levels through 8 stages from 4.0 V (4.4 V before). No extracted
HV bench reaches the 0.9 gain target or works at 3.3 V, so every extracted HV verdict stays FAIL;
the schematic rows are unchanged. Before: reports/hv/summary.md as committed; after: build/hv.

## Drive variants re-sized

With the corrected netlists the drive variants' one-finger copies delivered the swing at the old
design loads (10 fF; 20 fF for BN_BUF_4), so the sizing claims were re-measured (function bench,
25 MHz, good cell / one pass finger left, OUT high min):

| cell | new design load | tt good / one finger | ss_100C_1v80 good / one finger |
|---|---|---|---|
| BN_BUF_2 | 20 fF | 1.798 / 1.611 V (fails) | 1.781 / 1.516 V (fails) |
| BN_BUF_4 | 40 fF | 1.796 (45 fF) / fails from 10 fF | 1.769 (45 fF) / 1.318 V |
| BN_AND2_2 | 30 fF | 1.794 / 1.587 V (fails) | 1.762 / 1.479 V (fails) |
| BN_XOR2_2 | 30 fF | 1.799 / 1.705 V (passes) | 1.780 / 1.604 V (fails) |

BN_BUF_1 itself holds 1.797 V at 20 fF and 1.794 V at 30 fF (tt), so on swing alone the _1 cells
cover these loads at 25 MHz; the drive cells keep margin at ss and at higher frequency (BN_XOR2_2
at 30 fF, ss, 35 MHz: 1.694 V against BN_XOR2_1's 1.650 V). `test_drives`, `test_and2_2` (damaged
copy judged at tt, 25 MHz, between extracted stages) and `test_xor2` (one finger at tt, 25 MHz; selector
margin >= 25 mV at ss, 25 MHz) check the new loads. Re-characterising the drive cells by fmax against load is still to do.
