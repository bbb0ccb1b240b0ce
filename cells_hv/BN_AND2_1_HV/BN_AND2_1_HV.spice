* BN_AND2_1_HV -- thick-oxide BNCRL 2-input AND for 4.07 um rows at 3.3 V / 5 V,
* hand-written schematic. The circuit is BN_AND2_1's (Yoo & Kang, Fig. 8): OUT = A&B, OUTB = ~(A&B),
* evaluated on phi0; BOOT is precharged from phi3 through A series B and discharged through AN || BN;
* BOOTB is precharged through AN || BN and discharged through A series B.
* Pass devices: three 2.5/1.0 fingers per output.
* Devices that precharge BOOT/BOOTB from phi3 are thick-oxide natives (nfet_05v0_nvt, minimum
* 0.42/0.9): with nfet_g5v0d10v5 there BOOT precharged to ~VDD - 1.55 V and the extracted stage lost
* its high level at 3.3 V (as BN_BUF_1_HV, reports/hv/bootstrap_3v3.md). Devices that only discharge
* to VGND stay nfet_g5v0d10v5 at the thick-oxide minimum (0.42/0.5): a native there would leak the
* bootstrap node with its gate at 0 V.
.subckt BN_AND2_1_HV A AN B BN OUT OUTB phi0 phi2 phi3 VPWR VGND VPB VNB
* pass (bootstrapped) devices
XM1A phi0 BOOT OUT VNB sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1.0
XM1B phi0 BOOT OUT VNB sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1.0
XM1C phi0 BOOT OUT VNB sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1.0
XM6A phi0 BOOTB OUTB VNB sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1.0
XM6B phi0 BOOTB OUTB VNB sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1.0
XM6C phi0 BOOTB OUTB VNB sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1.0
* BOOT precharge: phi3 -[A]- p1 -[B]- p -[phi2]- BOOT
XMPA phi3 A p1 VNB sky130_fd_pr__nfet_05v0_nvt W=0.42 L=0.9
XMPB p1 B p VNB sky130_fd_pr__nfet_05v0_nvt W=0.42 L=0.9
XM2 p phi2 BOOT VNB sky130_fd_pr__nfet_05v0_nvt W=0.42 L=0.9
* BOOT discharge: BOOT -[phi2]- d -[AN || BN]- VGND
XM4 BOOT phi2 d VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XMDA d AN VGND VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XMDB d BN VGND VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
* BOOTB precharge: phi3 -[AN || BN]- pb -[phi2]- BOOTB
XMPAN phi3 AN pb VNB sky130_fd_pr__nfet_05v0_nvt W=0.42 L=0.9
XMPBN phi3 BN pb VNB sky130_fd_pr__nfet_05v0_nvt W=0.42 L=0.9
XM7 pb phi2 BOOTB VNB sky130_fd_pr__nfet_05v0_nvt W=0.42 L=0.9
* BOOTB discharge: BOOTB -[phi2]- db1 -[B]- db2 -[A]- VGND
XM9 BOOTB phi2 db1 VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XMDBB db1 B db2 VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XMDAB db2 A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
.ends BN_AND2_1_HV
