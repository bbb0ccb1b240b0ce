* BN_XOR2_1 -- bootstrapped NMOS charge-recovery logic (BNCRL) 2-input XOR, schematic written from the circuit.
* After Yoo & Kang, Fig. 8 / Sec. 3.2: OUT = A^B, OUTB = ~(A^B), evaluated on phi0; precharge on phi3,
* isolation on phi2.
* Restructured to 10 control devices (was 20): two rail selectors x = A ? phi3 : VGND and
* y = A ? VGND : phi3 feed two 2:1 selectors p = B ? y : x (= A^B ? phi3 : VGND) and
* q = B ? x : y (= ~(A^B) ? phi3 : VGND). Each bootstrap node then needs a single isolation device
* (phi2) to its selector: it is precharged from phi3 iff its function is 1 and discharged to VGND
* iff it is 0 through the same device. phi3 and VGND are never joined: x (y) connects to one rail
* only for a valid A, to none while A and AN are both low (return to zero).
* Pass devices as BN_BUF_1: two fingers 1.36/1.0 each, in the p-substrate notch.
.subckt BN_XOR2_1 A AN B BN OUT OUTB phi0 phi2 phi3 VPWR VGND VPB VNB
* pass (bootstrapped) devices
XM1A phi0 BOOT OUT VNB sky130_fd_pr__nfet_01v8_lvt W=1.36 L=1.0
XM1B phi0 BOOT OUT VNB sky130_fd_pr__nfet_01v8_lvt W=1.36 L=1.0
XM6A phi0 BOOTB OUTB VNB sky130_fd_pr__nfet_01v8_lvt W=1.36 L=1.0
XM6B phi0 BOOTB OUTB VNB sky130_fd_pr__nfet_01v8_lvt W=1.36 L=1.0
* rail selectors on A
XMXA phi3 A x VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XMXN x AN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XMYN phi3 AN y VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XMYA y A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
* selectors on B
XMPB x BN p VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XMPN y B p VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XMQB x B q VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XMQN y BN q VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
* isolation, phi2
XM2 p phi2 BOOT VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XM7 q phi2 BOOTB VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
.ends BN_XOR2_1
