* BN_AND3_1 -- bootstrapped NMOS charge-recovery logic (BNCRL) 3-input AND, hand-written schematic.
* After Yoo & Kang, Fig. 8: OUT = A&B&C, OUTB = ~(A&B&C), evaluated on phi0; precharge/isolation
* on phi2/phi3. BOOT is precharged from phi3 through A series B series C and discharged through
* AN || BN || CN; BOOTB is precharged through AN || BN || CN and discharged through A series B series C.
* Pass devices as BN_BUF_1: two 1.36/1.0 fingers per output. Control devices 0.52/0.15; the
* three-device precharge stack of BOOT is 1.04 wide (as BN_AND2_1's two-device stack: BOOT must
* precharge through the series stack within phi3; schematic with 2 fF extra on BOOT at
* ss_100C_1v80: OUT high min 1.785 V, BOOT peak 2.40 V).
.subckt BN_AND3_1 A AN B BN C CN OUT OUTB phi0 phi2 phi3 VPWR VGND VPB VNB
* pass (bootstrapped) devices
XM1A phi0 BOOT OUT VNB sky130_fd_pr__nfet_01v8_lvt W=1.36 L=1.0
XM1B phi0 BOOT OUT VNB sky130_fd_pr__nfet_01v8_lvt W=1.36 L=1.0
XM6A phi0 BOOTB OUTB VNB sky130_fd_pr__nfet_01v8_lvt W=1.36 L=1.0
XM6B phi0 BOOTB OUTB VNB sky130_fd_pr__nfet_01v8_lvt W=1.36 L=1.0
* BOOT precharge: phi3 -[A]- p1 -[B]- p2 -[C]- p -[phi2]- BOOT
XMPA phi3 A p1 VNB sky130_fd_pr__nfet_01v8_lvt W=1.04 L=0.15
XMPB p1 B p2 VNB sky130_fd_pr__nfet_01v8_lvt W=1.04 L=0.15
XMPC p2 C p VNB sky130_fd_pr__nfet_01v8_lvt W=1.04 L=0.15
XM2 p phi2 BOOT VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
* BOOT discharge: BOOT -[phi2]- d -[AN || BN || CN]- VGND
XM4 BOOT phi2 d VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XMDA d AN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XMDB d BN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XMDC d CN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
* BOOTB precharge: phi3 -[AN || BN || CN]- pb -[phi2]- BOOTB
XMPAN phi3 AN pb VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XMPBN phi3 BN pb VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XMPCN phi3 CN pb VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XM7 pb phi2 BOOTB VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
* BOOTB discharge: BOOTB -[phi2]- db1 -[B]- db2 -[C]- db3 -[A]- VGND
XM9 BOOTB phi2 db1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XMDBB db1 B db2 VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XMDCB db2 C db3 VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XMDAB db3 A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
.ends BN_AND3_1
