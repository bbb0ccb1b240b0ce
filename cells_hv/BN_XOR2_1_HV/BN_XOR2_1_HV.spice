* BN_XOR2_1_HV -- thick-oxide (nfet_g5v0d10v5) BNCRL 2-input XOR for 4.07 um rows at 3.3 V / 5 V,
* hand-written schematic. The circuit is BN_XOR2_1's: rail selectors x = A ? phi3 : VGND and
* y = A ? VGND : phi3 feed the selectors p = B ? y : x (= A^B ? phi3 : VGND) and q = B ? x : y;
* one isolation device (phi2) joins each bootstrap node to its selector.
* Pass devices as BN_BUF_1_HV: three 2.5/1.0 fingers per output. Control devices at the thick-oxide
* minimum (0.42/0.5).
.subckt BN_XOR2_1_HV A AN B BN OUT OUTB phi0 phi2 phi3 VPWR VGND VPB VNB
* pass (bootstrapped) devices
XM1A phi0 BOOT OUT VNB sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1.0
XM1B phi0 BOOT OUT VNB sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1.0
XM1C phi0 BOOT OUT VNB sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1.0
XM6A phi0 BOOTB OUTB VNB sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1.0
XM6B phi0 BOOTB OUTB VNB sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1.0
XM6C phi0 BOOTB OUTB VNB sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1.0
* rail selectors on A
XMXA phi3 A x VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XMXN x AN VGND VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XMYN phi3 AN y VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XMYA y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
* selectors on B
XMPB x BN p VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XMPN y B p VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XMQB x B q VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XMQN y BN q VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
* isolation, phi2
XM2 p phi2 BOOT VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XM7 q phi2 BOOTB VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
.ends BN_XOR2_1_HV
