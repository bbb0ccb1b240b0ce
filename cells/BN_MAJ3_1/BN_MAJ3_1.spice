* BN_MAJ3_1 -- bootstrapped NMOS charge-recovery logic (BNCRL) 3-input majority (the adder's carry),
* hand-written schematic. OUT = MAJ(A,B,C) = AB+BC+CA, OUTB = ~MAJ, evaluated on phi0; precharge on
* phi3, isolation on phi2 (Yoo & Kang, Sec. 3.2 / Fig. 8: complementary networks, NMOS on the
* complementary inputs where CMOS has PMOS, a bootstrapping driver with phi2 isolation per output).
* As in BN_XOR2_1, each bootstrap node hangs on one node (p, q) through one phi2 isolation device:
* p is precharged from phi3 iff MAJ = 1 and discharged to VGND iff MAJ = 0 (q: the complement).
* Precharge: the carry network of a mirror adder from phi3, phi3 -[A||B]- m -[C]- p plus
*   phi3 -[A]- k -[B]- p (5 devices; every path 2 deep + isolation), and for q the same on AN/BN/CN.
* Discharge: MAJ is self-dual (~MAJ(A,B,C) = MAJ(AN,BN,CN)), so p's discharge network is q's
*   precharge function and vice versa; both hang on one shared decision tree from VGND
*   (8 devices instead of 2 x 5): b1 = A, b0 = AN; b1 -[B]- q, b0 -[BN]- p, and the shared node
*   s (reached when A != B) -[C]- q, -[CN]- p.
* 20 control devices (2 x 5 precharge, 8 discharge, 2 isolation). A shared tree for the precharge
* too (18) is 3 deep + isolation: schematic + 2.5 fF on BOOT/BOOTB and 0.5 fF per inner node gave
* OUT high 1.610 V at ss_100C_1v80 25 MHz (fails), this circuit 1.719 V (the mirror discharge 1.726 V).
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
* discharge of p and q: one decision tree from VGND
XMDA VGND A b1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XMDAN VGND AN b0 VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XMDB b1 B q VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XMDBN1 b1 BN s VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XMDB0 b0 B s VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XMDBN b0 BN p VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XMDC s C q VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XMDCN s CN p VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
* isolation, phi2
XM2 p phi2 BOOT VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XM7 q phi2 BOOTB VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
.ends BN_MAJ3_1
