* BN_BUF_1 -- bootstrapped NMOS charge-recovery logic (BNCRL) buffer, schematic written from the circuit.
* After Yoo & Kang, Fig. 2: OUT = IN, OUTB = INB, evaluated on phi0; precharge/isolation on phi2/phi3.
* Pass devices M1/M6 are two parallel fingers each (XM1A/B, XM6A/B), W=1.36 L=1.0, standing in the
* p-substrate notch of the upper half. The bootstrap needs gate area *and* drive: with ~2 fF of
* wiring on BOOT (measured after extraction) two 0.52x1.25 fingers reached only 1.35 V on OUT; longer L
* does not help (OUT lags phi0), wider fingers do. 2x 1.36/1.0 passes tt and ss(1.8 V) with 2.5 fF
* on BOOT in the schematic bench.
* Control devices M2-M5, M7-M10 minimum size (0.42/0.15) to keep the parasitic load on BOOT/BOOTB small.
.subckt BN_BUF_1 IN INB OUT OUTB phi0 phi2 phi3 VPWR VGND VPB VNB
* pass (bootstrapped) devices
XM1A phi0 BOOT OUT VNB sky130_fd_pr__nfet_01v8_lvt W=1.36 L=1.0
XM1B phi0 BOOT OUT VNB sky130_fd_pr__nfet_01v8_lvt W=1.36 L=1.0
XM6A phi0 BOOTB OUTB VNB sky130_fd_pr__nfet_01v8_lvt W=1.36 L=1.0
XM6B phi0 BOOTB OUTB VNB sky130_fd_pr__nfet_01v8_lvt W=1.36 L=1.0
* A side: precharge from phi3 when IN, isolation by phi2, discharge when INB
XM3 phi3 IN n1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XM2 n1 phi2 BOOT VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XM4 BOOT phi2 n2 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XM5 n2 INB VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
* B side: mirror with IN/INB exchanged
XM8 phi3 INB n3 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XM7 n3 phi2 BOOTB VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XM9 BOOTB phi2 n4 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XM10 n4 IN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
.ends BN_BUF_1
