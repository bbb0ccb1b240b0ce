* BN_MAJ3_1 -- bootstrapped NMOS charge-recovery logic (BNCRL) 3-input majority (the adder's carry),
* schematic written from the circuit. OUT = MAJ(A,B,C) = AB+BC+CA, OUTB = ~MAJ, evaluated on phi0; precharge on
* phi3, isolation on phi2 (Yoo & Kang, Sec. 3.2 / Fig. 8: complementary networks, NMOS on the
* complementary inputs where CMOS has PMOS, a bootstrapping driver with phi2 isolation per output).
* As in BN_XOR2_1, each bootstrap node hangs on one node (p, q) through one phi2 isolation device:
* p is precharged from phi3 iff MAJ = 1 and discharged to VGND iff MAJ = 0 (q: the complement).
* Precharge: the carry network of a mirror adder from phi3, phi3 -[A||B]- m -[C]- p plus
*   phi3 -[A]- k -[B]- p (5 devices; every path 2 deep + isolation), and for q the same on AN/BN/CN.
* Discharge: the mirror of the other output's precharge network, from VGND: p is discharged iff
*   MAJ(AN,BN,CN) = 1 (VGND -[AN||BN]- mdq -[CN]- p, VGND -[AN]- kdq -[BN]- p), q iff MAJ(A,B,C) = 1.
* 22 control devices (4 x 5 carry networks, 2 isolation). Why mirror networks and not the 8-device
*   shared decision tree of the first schematic (20 controls): in the layout each input's gates stand on
*   one poly line through both device rows, the precharge networks in the notch row and under each the
*   discharge network on the same inputs; the mirror network has exactly the precharge network's shape,
*   so it costs no width (every line already crosses both rows), whereas the tree needed three nodes
*   (b0, b1, s) joined across the cell that the rows' tracks could not carry beside p, q, m, mq.
*   Measured on the schematic with 2.5 fF on BOOT/BOOTB and 0.5 fF per inner node at ss_100C_1v80,
*   25 MHz: the shared tree reached OUT high 1.719 V, the mirror discharge 1.726 V; a shared tree for
*   the precharge too (18 controls, 3 deep + isolation) 1.610 V (fails).
* Pass devices as BN_BUF_1: two fingers 1.36/1.0 each, in the p-substrate notch; controls 0.52/0.15.
.subckt BN_MAJ3_1 A AN B BN C CN OUT OUTB phi0 phi2 phi3 VPWR VGND VPB VNB
* pass (bootstrapped) devices
XM1A phi0 BOOT OUT VNB sky130_fd_pr__nfet_01v8_lvt W=1.36 L=1.0
XM1B phi0 BOOT OUT VNB sky130_fd_pr__nfet_01v8_lvt W=1.36 L=1.0
XM6A phi0 BOOTB OUTB VNB sky130_fd_pr__nfet_01v8_lvt W=1.36 L=1.0
XM6B phi0 BOOTB OUTB VNB sky130_fd_pr__nfet_01v8_lvt W=1.36 L=1.0
* p precharge: phi3 -[A || B]- m -[C]- p, phi3 -[A]- k -[B]- p
XMPA phi3 A m VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XMPB phi3 B m VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XMPC m C p VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XMKA phi3 A k VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XMKB k B p VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
* q precharge: the same on the complementary inputs
XMQAN phi3 AN mq VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XMQBN phi3 BN mq VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XMQCN mq CN q VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XMKQAN phi3 AN kq VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XMKQBN kq BN q VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
* q discharge (iff MAJ(A,B,C)): VGND -[A || B]- md -[C]- q, VGND -[A]- kd -[B]- q
XMDA VGND A md VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XMDB VGND B md VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XMDC md C q VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XMKDA VGND A kd VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XMKDB kd B q VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
* p discharge (iff MAJ(AN,BN,CN)): the same on the complementary inputs
XMDAN VGND AN mdq VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XMDBN VGND BN mdq VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XMDCN mdq CN p VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XMKDAN VGND AN kdq VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XMKDBN kdq BN p VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
* isolation, phi2
XM2 p phi2 BOOT VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XM7 q phi2 BOOTB VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
.ends BN_MAJ3_1
