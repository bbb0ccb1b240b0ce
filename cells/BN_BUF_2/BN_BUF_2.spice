* BN_BUF_2 -- BNCRL buffer stage for 20 fF of wire plus one BN_BUF_1 input per output, schematic written from the circuit.
* Same circuit as BN_BUF_1 (Yoo & Kang, Fig. 2: OUT = IN, OUTB = INB on phi0, precharge/isolation on phi2/phi3).
* Pass devices as BN_BUF_1 (2 fingers 1.36/1.0 each, the notch's full height).
* The precharge device M3 (M8) has its gate on phi3 and its drain on the data (issue 18): the bootstrap
* node precharges to about phi3 - Vt (1.0-1.1 V) whatever level IN arrives with, so a level that
* arrives a little low is restored instead of passed on (with the data on the gate and phi3 on the
* drain, the node reached about IN - Vt and an extracted chain lost its level stage by stage).  M3 is
* the widest control device (1.36/0.15, the notch strip's height): of the precharge path it is the
* width that sets how fast BOOT reaches its level (reports/bn_buf_variants.md: the circuit variants,
* each in a 16-stage chain of itself, python -m yoboot.sweep.buf_variants).
* The isolation M2/M7 (phi2) and the discharge M4/M5, M9/M10 stay in the lower half's lvt strip.
* Control devices M2, M4, M5 (M7, M9, M10) grow to 0.52/0.15, the full lower-half lvt strip.
.subckt BN_BUF_2 IN INB OUT OUTB phi0 phi2 phi3 VPWR VGND VPB VNB
* pass (bootstrapped) devices
XM1A phi0 BOOT OUT VNB sky130_fd_pr__nfet_01v8_lvt W=1.36 L=1.0
XM1B phi0 BOOT OUT VNB sky130_fd_pr__nfet_01v8_lvt W=1.36 L=1.0
XM6A phi0 BOOTB OUTB VNB sky130_fd_pr__nfet_01v8_lvt W=1.36 L=1.0
XM6B phi0 BOOTB OUTB VNB sky130_fd_pr__nfet_01v8_lvt W=1.36 L=1.0
* A side: precharge from IN through M3 (gate phi3) and the isolation M2 (gate phi2); discharge when INB
XM3 IN phi3 n1 VNB sky130_fd_pr__nfet_01v8_lvt W=1.36 L=0.15
XM2 n1 phi2 BOOT VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XM4 BOOT phi2 n2 VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XM5 n2 INB VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
* B side: mirror with IN/INB exchanged
XM8 INB phi3 n3 VNB sky130_fd_pr__nfet_01v8_lvt W=1.36 L=0.15
XM7 n3 phi2 BOOTB VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XM9 BOOTB phi2 n4 VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XM10 n4 IN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
.ends BN_BUF_2
