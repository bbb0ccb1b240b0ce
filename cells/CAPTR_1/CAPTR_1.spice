* CAPTR_1 -- dual-rail capture latch with asynchronous active-low reset, schematic written from the circuit.
* CAPT_1's set/reset latch (IN sets Q, INB clears it, both low hold) with RESET_B: while RESET_B is
* low, X = !(INB | QN | RST) is 0 and QN = !((IN & RESET_B) | X) is 1, so Q = 0 whatever IN/INB do
* (the reset dominates, asynchronously, like sky130_fd_sc_hd__dlrtp's RESET_B).
* Static devices: nfet_01v8 and pfet_01v8_hvt, 0.42/0.15.
.subckt CAPTR_1 IN INB RESET_B Q VPWR VGND VPB VNB
* QN = !((IN & RESET_B) | X)
XN1 QN IN na VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN2 na RESET_B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN3 QN X VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP1 pa IN VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XP2 pa RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XP3 QN X pa VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
* X = !(INB | QN | RST)
XN4 X INB VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN5 X QN VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN6 X RST VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP4 px1 INB VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XP5 px2 QN px1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XP6 X RST px2 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
* RST = !RESET_B
XN7 RST RESET_B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP7 RST RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
* output inverter Q = !QN, two fingers each
XN8A Q QN VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN8B Q QN VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP8A Q QN VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XP8B Q QN VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
.ends CAPTR_1
