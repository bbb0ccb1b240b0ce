* BN_AND2_1 -- bootstrapped NMOS charge-recovery logic (BNCRL) 2-input AND, schematic written from the circuit.
* After Yoo & Kang, Fig. 8: OUT = A&B, OUTB = ~(A&B), evaluated on phi0; precharge/isolation on
* phi2/phi3. BOOT is precharged from phi3 through A series B and discharged through AN || BN;
* BOOTB is precharged through AN || BN and discharged through A series B.
* Pass devices as BN_BUF_1: two 1.36/1.0 fingers per output in the upper-half notch.
* Control devices 0.52/0.15 (the full lower-half lvt strip); the A-B series stack that precharges
* BOOT is 1.04 wide (its diffusion reaches up into the notch): with 0.42 everywhere BOOT precharged to
* only 0.81 V at ss_100C_1v80 after extraction (OUT 1.54 V for a first 1), with 0.52 OUT reached 1.60 V.
.subckt BN_AND2_1 A AN B BN OUT OUTB phi0 phi2 phi3 VPWR VGND VPB VNB
* pass (bootstrapped) devices
XM1A phi0 BOOT OUT VNB sky130_fd_pr__nfet_01v8_lvt W=1.36 L=1.0
XM1B phi0 BOOT OUT VNB sky130_fd_pr__nfet_01v8_lvt W=1.36 L=1.0
XM6A phi0 BOOTB OUTB VNB sky130_fd_pr__nfet_01v8_lvt W=1.36 L=1.0
XM6B phi0 BOOTB OUTB VNB sky130_fd_pr__nfet_01v8_lvt W=1.36 L=1.0
* BOOT precharge: phi3 -[A]- p1 -[B]- p -[phi2]- BOOT
XMPA phi3 A p1 VNB sky130_fd_pr__nfet_01v8_lvt W=1.04 L=0.15
XMPB p1 B p VNB sky130_fd_pr__nfet_01v8_lvt W=1.04 L=0.15
XM2 p phi2 BOOT VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
* BOOT discharge: BOOT -[phi2]- d -[AN || BN]- VGND
XM4 BOOT phi2 d VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XMDA d AN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XMDB d BN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
* BOOTB precharge: phi3 -[AN || BN]- pb -[phi2]- BOOTB
XMPAN phi3 AN pb VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XMPBN phi3 BN pb VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XM7 pb phi2 BOOTB VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
* BOOTB discharge: BOOTB -[phi2]- db1 -[B]- db2 -[A]- VGND (B next to the isolation device, so
* that A's gate sits at the chain's end where its pad has room)
XM9 BOOTB phi2 db1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XMDBB db1 B db2 VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XMDAB db2 A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
.ends BN_AND2_1
