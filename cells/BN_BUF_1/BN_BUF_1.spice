* BN_BUF_1 -- bootstrapped NMOS charge-recovery logic (BNCRL) buffer, hand-written schematic.
* After Yoo & Kang, Fig. 2: OUT = IN, OUTB = INB, evaluated on phi0; precharge/isolation on phi2/phi3.
* Pass devices M1/M6 are two parallel fingers (XM1A/XM1B, XM6A/XM6B), W=0.52 L=1.25 each:
* a single 0.65x1.0 finger bootstraps A by only ~87% of the phi0 swing (levels collapse by stage 8
* at ss/1.8 V); two fingers give ~92% at tt and ss/1.8 V in a chain of 8 (see reports/BN_BUF_1 sizing).
* Control devices M2-M5, M7-M10 minimum size (0.42/0.15) to keep the parasitic load on A/B small.
.subckt BN_BUF_1 IN INB OUT OUTB phi0 phi2 phi3 VPWR VGND VPB VNB
* pass (bootstrapped) devices
XM1A phi0 A OUT VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=1.25
XM1B phi0 A OUT VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=1.25
XM6A phi0 B OUTB VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=1.25
XM6B phi0 B OUTB VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=1.25
* A side: precharge from phi3 when IN, isolation by phi2, discharge when INB
XM3 phi3 IN n1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XM2 n1 phi2 A VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XM4 A phi2 n2 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XM5 n2 INB VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
* B side: mirror with IN/INB exchanged
XM8 phi3 INB n3 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XM7 n3 phi2 B VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XM9 B phi2 n4 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XM10 n4 IN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
.ends BN_BUF_1
