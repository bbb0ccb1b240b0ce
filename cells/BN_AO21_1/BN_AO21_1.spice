* BN_AO21_1 -- bootstrapped NMOS charge-recovery logic (BNCRL) AND-OR (A&B)|C, schematic written from the circuit.
* After Yoo & Kang, Fig. 8: OUT = (A&B)|C, OUTB = ~((A&B)|C), evaluated on phi0; precharge/isolation
* on phi2/phi3. BOOT is precharged from phi3 through (A series B) || C and discharged through
* (AN || BN) series CN; BOOTB is precharged through (AN || BN) series CN and discharged through
* (A series B) || C.
* Pass devices as BN_BUF_1: two 1.36/1.0 fingers per output. Control devices L=0.15.
* Layout (yoboot.layout.bn_stacked, plan AO21, on BN_AND3_1's skeleton): the BOOT side (M2, M4 and
* the BOOT discharge MDA/MDB/MDC) in the lower-half lvt row, 0.42 wide, M7/M9 in the notch row
* above it, 0.62 wide, on shared gate lines.
* The BOOTB precharge (MPAN/MPBN then MPCN) stands full notch height (1.36) beside the rows. In the
* upper row alone it is three 0.62 devices in series (AN||BN, CN, M7): BN_AND3_1's session estimated
* OUTB high ~1.57 V at ss_100C_1v80 (1.62 V needed). A full-height AN||BN pair in parallel with the
* upper row's (CN and M7 still 0.62) reached only 1.549 V on the extracted layout at ss_100C_1v80;
* on that netlist CN at 1.36 gave 1.664 V, M7 at 1.36 changed nothing (1.544 V), so CN is the
* bottleneck and the whole (AN||BN)-CN path went full height.
* MUBN/MUAN/MUCN: the lower row's BN, AN, CN gate lines pass through the upper row, so they form
* devices there; source and drain both on pb (they carry no current, only let the lines through).
* The BOOT precharge stack (MPA/MPB/MPC) is 1.36 wide, the full notch height, as BN_AND3_1's.
* The BOOTB discharge (MDAB/MDBB/MDCB) stands alone in the lower row at 0.52.
.subckt BN_AO21_1 A AN B BN C CN OUT OUTB phi0 phi2 phi3 VPWR VGND VPB VNB
* pass (bootstrapped) devices
XM1A phi0 BOOT OUT VNB sky130_fd_pr__nfet_01v8_lvt W=1.36 L=1.0
XM1B phi0 BOOT OUT VNB sky130_fd_pr__nfet_01v8_lvt W=1.36 L=1.0
XM6A phi0 BOOTB OUTB VNB sky130_fd_pr__nfet_01v8_lvt W=1.36 L=1.0
XM6B phi0 BOOTB OUTB VNB sky130_fd_pr__nfet_01v8_lvt W=1.36 L=1.0
* BOOT precharge: phi3 -[A]- p1 -[B]- p, phi3 -[C]- p, p -[phi2]- BOOT
XMPA phi3 A p1 VNB sky130_fd_pr__nfet_01v8_lvt W=1.36 L=0.15
XMPB p1 B p VNB sky130_fd_pr__nfet_01v8_lvt W=1.36 L=0.15
XMPC p C phi3 VNB sky130_fd_pr__nfet_01v8_lvt W=1.36 L=0.15
XM2 p phi2 BOOT VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
* BOOT discharge: BOOT -[phi2]- d -[CN]- d1 -[AN || BN]- VGND
XM4 BOOT phi2 d VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XMDC d CN d1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XMDA d1 AN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XMDB d1 BN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
* BOOTB precharge: phi3 -[AN || BN]- pb1 -[CN]- pb -[phi2]- BOOTB
XMPAN phi3 AN pb1 VNB sky130_fd_pr__nfet_01v8_lvt W=1.36 L=0.15
XMPBN phi3 BN pb1 VNB sky130_fd_pr__nfet_01v8_lvt W=1.36 L=0.15
XMPCN pb1 CN pb VNB sky130_fd_pr__nfet_01v8_lvt W=1.36 L=0.15
* the lower row's lines through the upper row (source = drain = pb)
XMUBN pb BN pb VNB sky130_fd_pr__nfet_01v8_lvt W=0.62 L=0.15
XMUAN pb AN pb VNB sky130_fd_pr__nfet_01v8_lvt W=0.62 L=0.15
XMUCN pb CN pb VNB sky130_fd_pr__nfet_01v8_lvt W=0.62 L=0.15
XM7 pb phi2 BOOTB VNB sky130_fd_pr__nfet_01v8_lvt W=0.62 L=0.15
* BOOTB discharge: BOOTB -[phi2]- db -[A]- db1 -[B]- VGND, db -[C]- VGND
XM9 BOOTB phi2 db VNB sky130_fd_pr__nfet_01v8_lvt W=0.62 L=0.15
XMDAB db A db1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XMDBB db1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XMDCB db C VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
.ends BN_AO21_1
