* A routed adder's simulation netlist reduced to what yoboot.adder.chain.routed_wire reads: the port
* lists of the carry cells, the top cell's instances and its routing capacitors (values written for
* this test). Carry chain: bit 0's BN_AND2_1 -> c1 -> MAJ3 u2 -> c2 -> MAJ3 u1 -> c3.
.subckt BN_AND2_1 AN BN OUT OUTB phi3 phi0 phi2 VGND VPWR A B VPB VNB
.ends
.subckt BN_MAJ3_1 phi3 phi0 phi2 VGND VPWR A AN B C BN CN OUT OUTB VPB VNB
.ends
.subckt yoboot_adder8 PHI0 PHI1 PHI2 PHI3 VGND VPWR
XBN_AND2_1_0 a0n b0n X/C X/CN PHI3 PHI0 PHI1 VGND VPWR a0 b0 VPWR VGND BN_AND2_1
XBN_MAJ3_1_1 PHI1 PHI2 PHI3 VGND VPWR a2 a2n b2 Y/C b2n Y/CN c3 c3n VPWR VGND BN_MAJ3_1
XBN_MAJ3_1_2 PHI0 PHI1 PHI2 VGND VPWR a1 a1n b1 X/C b1n X/CN Y/C Y/CN VPWR VGND
+ BN_MAJ3_1
C0 X/C VGND 2.5f
C1 X/C Y/C 0.5f
C2 X/CN VGND 1.25f
C3 Y/C VGND 3f
C4 Y/CN PHI0 4e-15
C5 c3 VGND 1.5f
C6 c3n VGND 0.75f
.ends
