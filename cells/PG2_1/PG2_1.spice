* PG2_1 -- integrated clock gate for a BN stage group's phi2 (power clock), schematic written from the circuit.
* As sky130_fd_sc_hd__dlclkp_1 does for CLK: GATE goes through a latch transparent while phi2 is low
* (R = !(GATE | phi3 | phi2), S = !(R | phi3 | phi2), SR latch Q = !(R | M), M = !(S | Q)), so GATE
* is sampled as phi2 rises through the NOR threshold; phi3 (high from phi2's plateau until phi2 is at
* 0 V again) keeps the latch closed through phi2's fall, so GATE cannot change GCLK during the phi2
* pulse (no glitch, no partial pulse, no tail of phi2 let through late). GCLK is phi2 itself passed by a transmission gate when Q (the trapezoid keeps its
* shape and the group's charge flows back to phi2 as it falls: adiabatic), or held at VGND by a
* pull-down when M (GATE was low): then no charge is delivered to the group.
* Static devices: nfet_01v8 and pfet_01v8_hvt, 0.42/0.15.
.subckt PG2_1 GATE GCLK phi2 phi3 VPWR VGND VPB VNB
XNR1 R GATE VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XNR2 R phi3 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XNR3 R phi2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XPR1 pr1 GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XPR2 pr2 phi3 pr1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XPR3 R phi2 pr2 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XNS1 S R VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XNS2 S phi3 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XNS3 S phi2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XPS1 ps1 R VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XPS2 ps2 phi3 ps1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XPS3 S phi2 ps2 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XNQ1 Q R VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XNQ2 Q M VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XPQ1 pq R VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XPQ2 Q M pq VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XNM1 M S VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XNM2 M Q VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XPM1 pm S VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XPM2 M Q pm VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
* transmission gate phi2 -> GCLK and the pull-down
XNT phi2 Q GCLK VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XPT phi2 M GCLK VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XND GCLK M VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ends PG2_1
