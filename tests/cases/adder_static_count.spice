* transistor_count case: two instances of a 3-device cell, one device at the top, an R and a C
.subckt cell A Y VPWR VGND
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 n1 A Y VGND sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
.ends
.subckt top A Y VPWR VGND
Xu1 A m VPWR VGND cell
Xu2 m Y.t0
+ VPWR VGND cell
X3 Y A VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
R0 Y Y.t0 12.5
C0 Y VGND 0.5f
.ends
