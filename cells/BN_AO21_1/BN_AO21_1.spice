* BN_AO21_1 -- bootstrapped NMOS charge-recovery logic (BNCRL) AND-OR (A&B)|C, hand-written schematic.
* After Yoo & Kang, Fig. 8: OUT = (A&B)|C, OUTB = ~((A&B)|C), evaluated on phi0; precharge/isolation
* on phi2/phi3. BOOT is precharged from phi3 through (A series B) || C and discharged through
* (AN || BN) series CN; BOOTB is precharged through (AN || BN) series CN and discharged through
* (A series B) || C.
* Pass devices as BN_BUF_1: two 1.36/1.0 fingers per output. Control devices 0.52/0.15; the
* two-device series paths that precharge a bootstrap node (A-B for BOOT; AN or BN, then CN, for
* BOOTB) are 1.04 wide, as BN_AND2_1's A-B stack (0.52 left OUT at 1.60 V at ss_100C_1v80).
.subckt BN_AO21_1 A AN B BN C CN OUT OUTB phi0 phi2 phi3 VPWR VGND VPB VNB
* pass (bootstrapped) devices
XM1A phi0 BOOT OUT VNB sky130_fd_pr__nfet_01v8_lvt W=1.36 L=1.0
XM1B phi0 BOOT OUT VNB sky130_fd_pr__nfet_01v8_lvt W=1.36 L=1.0
XM6A phi0 BOOTB OUTB VNB sky130_fd_pr__nfet_01v8_lvt W=1.36 L=1.0
XM6B phi0 BOOTB OUTB VNB sky130_fd_pr__nfet_01v8_lvt W=1.36 L=1.0
* BOOT precharge: phi3 -[A]- p1 -[B]- p, phi3 -[C]- p, p -[phi2]- BOOT
XMPA phi3 A p1 VNB sky130_fd_pr__nfet_01v8_lvt W=1.04 L=0.15
XMPB p1 B p VNB sky130_fd_pr__nfet_01v8_lvt W=1.04 L=0.15
XMPC phi3 C p VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XM2 p phi2 BOOT VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
* BOOT discharge: BOOT -[phi2]- d -[CN]- d1 -[AN || BN]- VGND
XM4 BOOT phi2 d VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XMDC d CN d1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XMDA d1 AN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XMDB d1 BN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
* BOOTB precharge: phi3 -[AN || BN]- pb1 -[CN]- pb -[phi2]- BOOTB
XMPAN phi3 AN pb1 VNB sky130_fd_pr__nfet_01v8_lvt W=1.04 L=0.15
XMPBN phi3 BN pb1 VNB sky130_fd_pr__nfet_01v8_lvt W=1.04 L=0.15
XMPCN pb1 CN pb VNB sky130_fd_pr__nfet_01v8_lvt W=1.04 L=0.15
XM7 pb phi2 BOOTB VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
* BOOTB discharge: BOOTB -[phi2]- db -[A]- db1 -[B]- VGND, db -[C]- VGND
XM9 BOOTB phi2 db VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XMDAB db A db1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XMDBB db1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XMDCB db C VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
.ends BN_AO21_1
