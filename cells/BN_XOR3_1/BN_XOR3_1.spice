* BN_XOR3_1 -- bootstrapped NMOS charge-recovery logic (BNCRL) 3-input XOR (the adder's sum stage),
* schematic written from the circuit. After Yoo & Kang, Fig. 8 / Sec. 3.2: OUT = A^B^C, OUTB = ~(A^B^C),
* evaluated on phi0; precharge on phi3, isolation on phi2.
* BN_XOR2_1's selector tree with one more level: rail selectors x = A ? phi3 : VGND and
* y = A ? VGND : phi3, B selectors p = B ? y : x (= A^B ? phi3 : VGND) and q = B ? x : y, C selectors
* r = C ? q : p (= A^B^C ? phi3 : VGND) and s = C ? p : q. Each bootstrap node has one phi2 isolation
* device to its selector, through which it is precharged from phi3 (function 1) or discharged to
* VGND (function 0). phi3 and VGND are never joined: x (y) reaches one rail only for a valid A.
* 14 control devices (the least for this tree: 4 + 4 + 4 selectors + 2 isolations).
* Every input drives exactly two gates, one on each side of the tree (x/p-r side, y/q-s side).
* Sizing. Pass devices as BN_BUF_1: two fingers 1.36/1.0 per output, in the p-substrate notch.
* Control devices 0.52/0.15: the layout stacks the two sides of the tree (x/p/r side in the lower
* half's lvt strip, which LVTN caps at 0.52; y/q/s side in the notch above it) so every input is
* one poly column; 0.52 is both strips' width. The precharge path to BOOT is four devices deep
* (phi3 -> A-level -> B-level -> C-level -> phi2), and BOOT follows the phi3/input ramp through it:
* at ss_100C_1v80 BOOT is only ~0.8 V when phi0 starts to rise after an OUT=0 cycle, so the
* bootstrap peak, and with it OUT, is very sensitive to BOOT's wiring (schematic, 2.8 fF instead of
* 2.0 fF on BOOT: OUT high 1.59 V instead of 1.73 V). Tried and rejected: all selectors 1.04 (1.73 V
* with 2.8 fF, but twice the columns), a third pass finger (+0.04 V only: its gate is load on the
* same slow precharge), M2/M7 at 1.04 (worse: 1.54 V, more junction on BOOT). Kept 0.52 and made the
* layout give each bootstrap node a short route and small finger bridges (extracted, ss_100C_1v80,
* 25 MHz: OUT high min 1.675 V, BOOT peak min 2.30 V; with BOOT routed across both pass pairs it was
* 1.53 V and failed).
.subckt BN_XOR3_1 A AN B BN C CN OUT OUTB phi0 phi2 phi3 VPWR VGND VPB VNB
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
* selectors on C
XMRN p CN r VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XMRC q C r VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XMSC p C s VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XMSN q CN s VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
* isolation, phi2
XM2 r phi2 BOOT VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XM7 s phi2 BOOTB VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
.ends BN_XOR3_1
