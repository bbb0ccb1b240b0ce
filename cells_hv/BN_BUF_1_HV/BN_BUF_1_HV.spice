* BN_BUF_1_HV -- thick-oxide BNCRL buffer stage for 4.07 um rows at 3.3 V / 5 V, hand-written
* schematic. The circuit is BN_BUF_1's (Yoo & Kang, Fig. 2): OUT = IN, OUTB = INB, evaluated on
* phi0; BOOT precharged from phi3 through M3 (IN) and the isolation device M2 (phi2), discharged
* through M4 (phi2) and M5 (INB); the B side mirrors it with IN/INB exchanged.
* Precharge path M3/M2 (M8/M7): thick-oxide natives (nfet_05v0_nvt, minimum 0.42/0.9). With
* nfet_g5v0d10v5 there (threshold 1.0-1.3 V at the body bias BOOT precharges to) BOOT reached only
* VDD - 1.55 V at 3.3 V, and the ~2 fF of wiring on BOOT in the layout then let the pass channel
* pinch off before phi0 reached the rail: the extracted chain lost its levels at 3.3 V
* (reports/hv/bootstrap_3v3.md). The natives' threshold is ~0.7 V lower at every body bias.
* Discharge path M4/M5 (M9/M10) stays nfet_g5v0d10v5 (W=0.42 L=0.5, the thick-oxide minimum): a
* native there would leak BOOT away with its gate at 0 V.
* Pass devices M1/M6: four fingers each, W=2.5 L=1.0 (the NMOS region of the 4.07 um row takes
* 2.5 um fingers); the fourth finger buys bootstrap gain (gate against the BOOT wiring), a longer
* gate buys more gain but drives OUT too weakly at 3.3 V (extracted, L=3: lost the chain).
.subckt BN_BUF_1_HV IN INB OUT OUTB phi0 phi2 phi3 VPWR VGND VPB VNB
* pass (bootstrapped) devices
XM1A phi0 BOOT OUT VNB sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1.0
XM1B phi0 BOOT OUT VNB sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1.0
XM1C phi0 BOOT OUT VNB sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1.0
XM1D phi0 BOOT OUT VNB sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1.0
XM6A phi0 BOOTB OUTB VNB sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1.0
XM6B phi0 BOOTB OUTB VNB sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1.0
XM6C phi0 BOOTB OUTB VNB sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1.0
XM6D phi0 BOOTB OUTB VNB sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1.0
* A side: precharge from phi3 when IN, isolation by phi2, discharge when INB
XM3 phi3 IN n1 VNB sky130_fd_pr__nfet_05v0_nvt W=0.42 L=0.9
XM2 n1 phi2 BOOT VNB sky130_fd_pr__nfet_05v0_nvt W=0.42 L=0.9
XM4 BOOT phi2 n2 VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XM5 n2 INB VGND VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
* B side: mirror with IN/INB exchanged
XM8 phi3 INB n3 VNB sky130_fd_pr__nfet_05v0_nvt W=0.42 L=0.9
XM7 n3 phi2 BOOTB VNB sky130_fd_pr__nfet_05v0_nvt W=0.42 L=0.9
XM9 BOOTB phi2 n4 VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XM10 n4 IN VGND VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
.ends BN_BUF_1_HV
