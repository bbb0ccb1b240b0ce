* ENTRY_2 -- ENTRY_1 with twice the output drive, schematic written from the circuit.
* Same circuit as ENTRY_1 (see ENTRY_1.spice for the latch and its timing): a NOR-gated SR latch,
* transparent while phi0 and phi1 are both low, R = !(D | phi1 | phi0), S = !(R | phi1 | phi0),
* Q = !(R | M), M = !(S | Q) (M = !Q); transmission gates pass the phi0 trapezoid to OUT when Q and to
* OUTB when M, the rail not selected is held at VGND by a pull-down.  Here every transmission gate and
* pull-down has two fingers (2 x 0.42/0.15 in parallel, twice ENTRY_1's width) for a larger OUT/OUTB load.
* Static devices: nfet_01v8 and pfet_01v8_hvt, 0.42/0.15.
.subckt ENTRY_2 D OUT OUTB phi0 phi1 VPWR VGND VPB VNB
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
* transmission gates (two fingers each) and pull-downs (two fingers each)
XNT1a phi0 Q OUT VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XNT1b phi0 Q OUT VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XPT1a phi0 M OUT VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XPT1b phi0 M OUT VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XNT2a phi0 M OUTB VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XNT2b phi0 M OUTB VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XPT2a phi0 Q OUTB VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XPT2b phi0 Q OUTB VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XND1a OUT M VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XND1b OUT M VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XND2a OUTB Q VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XND2b OUTB Q VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ends ENTRY_2
