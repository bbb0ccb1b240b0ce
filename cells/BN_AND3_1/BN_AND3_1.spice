* BN_AND3_1 -- bootstrapped NMOS charge-recovery logic (BNCRL) 3-input AND, schematic written from the circuit.
* After Yoo & Kang, Fig. 8: OUT = A&B&C, OUTB = ~(A&B&C), evaluated on phi0; precharge/isolation
* on phi2/phi3. BOOT is precharged from phi3 through A series B series C and discharged through
* AN || BN || CN; BOOTB is precharged through AN || BN || CN and discharged through A series B series C.
* Pass devices as BN_BUF_1: two 1.36/1.0 fingers per output. Control devices L=0.15.
* In the layout the phi2 pairs and the complementary inputs' devices share gate lines across two
* rows: the BOOT side (M2, M4, MDA/B/C) in the lower-half lvt row, 0.42 wide, and the BOOTB side
* (M7, M9, MPAN/BN/CN) in the notch above it, 0.62 wide (the two rows plus the li1 channel between
* them fill the notch). The BOOTB precharge through one 0.52 device and M7 left BOOTB at 0.95 V
* when phi0 started (first cycle, OUTB high 1.607 V at ss_100C_1v80, extracted); at 0.62 OUTB
* reaches 1.69 V, and M2 at 0.42 still precharges BOOT behind the 1.36 stack. The BOOTB discharge
* stack (MDCB/MDBB/MDAB) stands alone in the lower row at 0.52.
* The series stack that precharges BOOT (MPA/MPB/MPC) is 1.36 wide, the full notch height: BOOT
* must charge from 0 V through three devices within phi3's ramp. With a 1.04 stack the extracted
* layout left BOOT at 0.91 V when phi0 started (OUT high 1.56 V at ss_100C_1v80 25 MHz, cycle
* with A=B=C=1 after a 0); 1.36 is what the stack's place in the layout allows.
* The BOOTB discharge stack is ordered C, B, A from db1 so that its gates mirror the precharge
* stack's A, B, C gate lines and join them in nested bridges.
.subckt BN_AND3_1 A AN B BN C CN OUT OUTB phi0 phi2 phi3 VPWR VGND VPB VNB
* pass (bootstrapped) devices
XM1A phi0 BOOT OUT VNB sky130_fd_pr__nfet_01v8_lvt W=1.36 L=1.0
XM1B phi0 BOOT OUT VNB sky130_fd_pr__nfet_01v8_lvt W=1.36 L=1.0
XM6A phi0 BOOTB OUTB VNB sky130_fd_pr__nfet_01v8_lvt W=1.36 L=1.0
XM6B phi0 BOOTB OUTB VNB sky130_fd_pr__nfet_01v8_lvt W=1.36 L=1.0
* BOOT precharge: phi3 -[A]- p1 -[B]- p2 -[C]- p -[phi2]- BOOT
XMPA phi3 A p1 VNB sky130_fd_pr__nfet_01v8_lvt W=1.36 L=0.15
XMPB p1 B p2 VNB sky130_fd_pr__nfet_01v8_lvt W=1.36 L=0.15
XMPC p2 C p VNB sky130_fd_pr__nfet_01v8_lvt W=1.36 L=0.15
XM2 p phi2 BOOT VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
* BOOT discharge: BOOT -[phi2]- d -[AN || BN || CN]- VGND
XM4 BOOT phi2 d VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XMDA d AN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XMDB d BN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XMDC d CN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
* BOOTB precharge: phi3 -[AN || BN || CN]- pb -[phi2]- BOOTB
XMPAN phi3 AN pb VNB sky130_fd_pr__nfet_01v8_lvt W=0.62 L=0.15
XMPBN phi3 BN pb VNB sky130_fd_pr__nfet_01v8_lvt W=0.62 L=0.15
XMPCN phi3 CN pb VNB sky130_fd_pr__nfet_01v8_lvt W=0.62 L=0.15
XM7 pb phi2 BOOTB VNB sky130_fd_pr__nfet_01v8_lvt W=0.62 L=0.15
* BOOTB discharge: BOOTB -[phi2]- db1 -[C]- db2 -[B]- db3 -[A]- VGND
XM9 BOOTB phi2 db1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.62 L=0.15
XMDCB db1 C db2 VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XMDBB db2 B db3 VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XMDAB db3 A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
.ends BN_AND3_1
