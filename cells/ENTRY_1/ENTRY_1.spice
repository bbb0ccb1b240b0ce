* ENTRY_1 -- static single-rail D into a BNCRL pipeline as dual-rail OUT/OUTB, schematic written from the circuit.
* ENTRY sits on the phase before the first BN stage: its phi0 is that stage's phi3, so OUT/OUTB look
* exactly like a phi3-phased stage output (return to zero) and the first stage precharges from them.
* Latch: NOR-gated SR latch, transparent while phi0 and phi1 are both low: R = !(D | phi1 | phi0),
* S = !(R | phi1 | phi0), Q = !(R | M), M = !(S | Q) (M = !Q). D is sampled as phi0 rises through
* the NOR threshold. phi1 (high from phi0's plateau until phi0 is at 0 V again) keeps the latch
* opaque through phi0's fall: with phi0 alone the latch reopened half-way down and a D change during
* the pulse put a 0.44 V tail of phi0 on the other rail. So OUT/OUTB never switch rails while they
* carry charge, and D may change anywhere outside the setup/hold window around phi0's rise.
* Outputs: transmission gates pass the phi0 trapezoid itself (adiabatic: the charge returns to phi0
* as it falls): phi0 -> OUT when Q, phi0 -> OUTB when M; the rail not selected is held at VGND by a
* pull-down. Static devices: nfet_01v8 and pfet_01v8_hvt, 0.42/0.15.
.subckt ENTRY_1 D OUT OUTB phi0 phi1 VPWR VGND VPB VNB
* R = !(D | phi1 | phi0)
XNR1 R D VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XNR2 R phi1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XNR3 R phi0 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XPR1 pr1 D VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XPR2 pr2 phi1 pr1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XPR3 R phi0 pr2 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
* S = !(R | phi1 | phi0)
XNS1 S R VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XNS2 S phi1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XNS3 S phi0 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XPS1 ps1 R VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XPS2 ps2 phi1 ps1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XPS3 S phi0 ps2 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
* Q = !(R | M)
XNQ1 Q R VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XNQ2 Q M VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XPQ1 pq R VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XPQ2 Q M pq VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
* M = !(S | Q)
XNM1 M S VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XNM2 M Q VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XPM1 pm S VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XPM2 M Q pm VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
* transmission gates and pull-downs
XNT1 phi0 Q OUT VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XPT1 phi0 M OUT VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XNT2 phi0 M OUTB VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XPT2 phi0 Q OUTB VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XND1 OUT M VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XND2 OUTB Q VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ends ENTRY_1
