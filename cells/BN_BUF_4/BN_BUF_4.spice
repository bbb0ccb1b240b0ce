* BN_BUF_4 -- BNCRL buffer stage with four times BN_BUF_1's drive (sized for 20 fF of wire plus one BN_BUF_1 input per output), schematic written from the circuit.
* Same circuit as BN_BUF_1 (Yoo & Kang, Fig. 2: OUT = IN, OUTB = INB on phi0, precharge/isolation on phi2/phi3).
* Pass devices 3 fingers 1.36/1.0 each (W is capped by the notch; more fingers, not longer or shorter L:
* L=0.6/0.7 lost the bootstrap) and 0.52/0.15 controls. A 4th finger bought 20 mV at 50 MHz for 22 %
* more energy and 2.6 um more width (over the ~14 um latch-up limit between the row's taps).
* Design load 40 fF (was 20 fF): the first sizing was judged on R+C netlists that counted every
* coupling twice (reports/extraction.md); re-measured on the corrected extraction, 25 MHz:
* one pass finger left fails from 10 fF on (1.53 V, tt); the cell holds 1.796 V at 45 fF, tt.
.subckt BN_BUF_4 IN INB OUT OUTB phi0 phi2 phi3 VPWR VGND VPB VNB
* pass (bootstrapped) devices
XM1A phi0 BOOT OUT VNB sky130_fd_pr__nfet_01v8_lvt W=1.36 L=1.0
XM1B phi0 BOOT OUT VNB sky130_fd_pr__nfet_01v8_lvt W=1.36 L=1.0
XM1C phi0 BOOT OUT VNB sky130_fd_pr__nfet_01v8_lvt W=1.36 L=1.0
XM6A phi0 BOOTB OUTB VNB sky130_fd_pr__nfet_01v8_lvt W=1.36 L=1.0
XM6B phi0 BOOTB OUTB VNB sky130_fd_pr__nfet_01v8_lvt W=1.36 L=1.0
XM6C phi0 BOOTB OUTB VNB sky130_fd_pr__nfet_01v8_lvt W=1.36 L=1.0
* A side: precharge from phi3 when IN, isolation by phi2, discharge when INB
XM3 phi3 IN n1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XM2 n1 phi2 BOOT VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XM4 BOOT phi2 n2 VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XM5 n2 INB VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
* B side: mirror with IN/INB exchanged
XM8 phi3 INB n3 VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XM7 n3 phi2 BOOTB VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XM9 BOOTB phi2 n4 VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XM10 n4 IN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
.ends BN_BUF_4
