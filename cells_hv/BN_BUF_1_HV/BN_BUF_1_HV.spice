* BN_BUF_1_HV -- thick-oxide (nfet_g5v0d10v5) BNCRL buffer stage for 4.07 um rows at 3.3 V / 5 V,
* hand-written schematic. The circuit is BN_BUF_1's (Yoo & Kang, Fig. 2): OUT = IN, OUTB = INB,
* evaluated on phi0; BOOT precharged from phi3 through M3 (IN) and the isolation device M2 (phi2),
* discharged through M4 (phi2) and M5 (INB); the B side mirrors it with IN/INB exchanged.
* Pass devices M1/M6: three fingers each, W=2.5 L=1.0 (the NMOS region of the 4.07 um row takes
* 2.5 um fingers). The schematic chain bench (yoboot.charact.hv_bench, 8 stages, tt, 25 MHz) sized
* them: BOOT must gain > 90 % of the phi0 swing. 2x 2.0/0.5 gained 84 % (3.3 V) / 85 % (5 V);
* 2x 2.5/1.0 with 0.84 control devices failed at 3.3 V; 3x 2.5/1.0 gains 92.6 % / 93.6 %.
* Control devices at the thick-oxide minimum (W=0.42 L=0.5): wider ones load BOOT/BOOTB with
* junction and overlap capacitance (0.84 wide lost the 3.3 V chain).
.subckt BN_BUF_1_HV IN INB OUT OUTB phi0 phi2 phi3 VPWR VGND VPB VNB
* pass (bootstrapped) devices
XM1A phi0 BOOT OUT VNB sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1.0
XM1B phi0 BOOT OUT VNB sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1.0
XM1C phi0 BOOT OUT VNB sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1.0
XM6A phi0 BOOTB OUTB VNB sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1.0
XM6B phi0 BOOTB OUTB VNB sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1.0
XM6C phi0 BOOTB OUTB VNB sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1.0
* A side: precharge from phi3 when IN, isolation by phi2, discharge when INB
XM3 phi3 IN n1 VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XM2 n1 phi2 BOOT VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XM4 BOOT phi2 n2 VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XM5 n2 INB VGND VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
* B side: mirror with IN/INB exchanged
XM8 phi3 INB n3 VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XM7 n3 phi2 BOOTB VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XM9 BOOTB phi2 n4 VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XM10 n4 IN VGND VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
.ends BN_BUF_1_HV
