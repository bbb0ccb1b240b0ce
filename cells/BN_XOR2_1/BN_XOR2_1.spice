* BN_XOR2_1 -- bootstrapped NMOS charge-recovery logic (BNCRL) 2-input XOR, hand-written schematic.
* After Yoo & Kang, Fig. 8 / Sec. 3.2: OUT = A^B, OUTB = ~(A^B), evaluated on phi0; precharge on phi3,
* isolation on phi2. BOOT precharge (A.BN + AN.B) from phi3 to p, M(phi2) p-BOOT; BOOT discharge
* M(phi2) BOOT-d, (A.B + AN.BN) d to VGND. BOOTB likewise with the networks exchanged.
* Each series pair is its own branch (no node shared between BOOT's and BOOTB's networks): every
* network then lies in one diffusion run with its output node in the middle, and no internal node
* needs wiring across the cell.
* Pass devices as BN_BUF_1: two fingers 1.36/1.0 each, in the p-substrate notch.
.subckt BN_XOR2_1 A AN B BN OUT OUTB phi0 phi2 phi3 VPWR VGND VPB VNB
* pass (bootstrapped) devices
XM1A phi0 BOOT OUT VNB sky130_fd_pr__nfet_01v8_lvt W=1.36 L=1.0
XM1B phi0 BOOT OUT VNB sky130_fd_pr__nfet_01v8_lvt W=1.36 L=1.0
XM6A phi0 BOOTB OUTB VNB sky130_fd_pr__nfet_01v8_lvt W=1.36 L=1.0
XM6B phi0 BOOTB OUTB VNB sky130_fd_pr__nfet_01v8_lvt W=1.36 L=1.0
* BOOT precharge: (A series BN) parallel (B series AN), phi3 -> p
XMP1 phi3 A m1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XMP2 m1 BN p VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XMP3 p B m2 VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XMP4 m2 AN phi3 VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
* BOOTB precharge: (AN series BN) parallel (B series A), phi3 -> q
XMQ1 phi3 AN m3 VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XMQ2 m3 BN q VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XMQ3 q B m4 VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XMQ4 m4 A phi3 VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
* isolation, phi2
XMI1 p phi2 BOOT VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XMI2 BOOT phi2 d VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XMI3 q phi2 BOOTB VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XMI4 BOOTB phi2 e VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
* BOOT discharge: (A series B) parallel (BN series AN), d -> VGND
XMD1 VGND A n1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XMD2 n1 B d VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XMD3 d BN n2 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XMD4 n2 AN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
* BOOTB discharge: (AN series B) parallel (BN series A), e -> VGND
XME1 VGND AN n3 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XME2 n3 B e VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XME3 e BN n4 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XME4 n4 A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
.ends BN_XOR2_1
