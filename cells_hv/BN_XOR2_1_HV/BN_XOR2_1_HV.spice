* BN_XOR2_1_HV -- thick-oxide BNCRL 2-input XOR for 4.07 um rows at 3.3 V / 5 V,
* hand-written schematic. The circuit is BN_XOR2_1's: rail selectors x = A ? phi3 : VGND and
* y = A ? VGND : phi3 feed the selectors p = B ? y : x (= A^B ? phi3 : VGND) and q = B ? x : y;
* one isolation device (phi2) joins each bootstrap node to its selector.
* Pass devices: three 2.5/1.0 fingers per output.
* Devices that precharge BOOT/BOOTB from phi3 are thick-oxide natives (nfet_05v0_nvt, minimum
* 0.42/0.9): with nfet_g5v0d10v5 there BOOT precharged to ~VDD - 1.55 V and the extracted stage lost
* its high level at 3.3 V (as BN_BUF_1_HV, reports/hv/bootstrap_3v3.md). Devices that only discharge
* to VGND (MXN, MYA) stay nfet_g5v0d10v5 at the thick-oxide minimum (0.42/0.5): a native there would leak the
* bootstrap node with its gate at 0 V.
.subckt BN_XOR2_1_HV A AN B BN OUT OUTB phi0 phi2 phi3 VPWR VGND VPB VNB
* pass (bootstrapped) devices
XM1A phi0 BOOT OUT VNB sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1.0
XM1B phi0 BOOT OUT VNB sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1.0
XM1C phi0 BOOT OUT VNB sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1.0
XM6A phi0 BOOTB OUTB VNB sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1.0
XM6B phi0 BOOTB OUTB VNB sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1.0
XM6C phi0 BOOTB OUTB VNB sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1.0
* rail selectors on A
XMXA phi3 A x VNB sky130_fd_pr__nfet_05v0_nvt W=0.42 L=0.9
XMXN x AN VGND VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XMYN phi3 AN y VNB sky130_fd_pr__nfet_05v0_nvt W=0.42 L=0.9
XMYA y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
* selectors on B
XMPB x BN p VNB sky130_fd_pr__nfet_05v0_nvt W=0.42 L=0.9
XMPN y B p VNB sky130_fd_pr__nfet_05v0_nvt W=0.42 L=0.9
XMQB x B q VNB sky130_fd_pr__nfet_05v0_nvt W=0.42 L=0.9
XMQN y BN q VNB sky130_fd_pr__nfet_05v0_nvt W=0.42 L=0.9
* isolation, phi2
XM2 p phi2 BOOT VNB sky130_fd_pr__nfet_05v0_nvt W=0.42 L=0.9
XM7 q phi2 BOOTB VNB sky130_fd_pr__nfet_05v0_nvt W=0.42 L=0.9
.ends BN_XOR2_1_HV
