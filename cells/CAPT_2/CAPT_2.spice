* CAPT_2 -- dual-rail capture latch, schematic written from the circuit.
* A BN stage's OUT/OUTB (here IN/INB) are return-to-zero rails: during the stage's phi0 pulse exactly
* one of them follows the trapezoid to VDD, both are at 0 V otherwise. A NOR set/reset latch is set
* by IN and reset by INB, so Q takes the rail's value while that rail crosses the NOR threshold and
* holds it, statically, until the opposite rail rises in a later cycle. No clock: the rails' own
* pulses are the capture strobe. Q is buffered by an inverter from QN so the load on Q never
* disturbs the latch.  Static devices: nfet_01v8 and pfet_01v8_hvt, 0.42/0.15.
.subckt CAPT_2 IN INB Q VPWR VGND VPB VNB
* QN = !(IN | X)
XN1 QN IN VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN2 QN X VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP1 p1 IN VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XP2 QN X p1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
* X = !(INB | QN)  (X is the latch's Q inside the loop)
XN3 X INB VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN4 X QN VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP3 p2 INB VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XP4 X QN p2 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
* output inverter Q = !QN, four fingers each (CAPT_1 has two)
XN5A Q QN VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN5B Q QN VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP5A Q QN VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XP5B Q QN VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XN5C Q QN VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN5D Q QN VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP5C Q QN VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XP5D Q QN VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
.ends CAPT_2
