* BNT_AND2 -- test case for the characterisation benches (not a library cell): a BNCRL AND2
* stage written from the circuit rule (paper 3.2): OUT = A&B, OUTB = ~(A&B), evaluated on phi0.
* BOOT is precharged from phi3 through A series B and isolation M(phi2), discharged through
* isolation M(phi2) and AN || BN; BOOTB the complement (AN || BN up, A series B down).
* Pass devices 2x 1.36/1.0 per output, control devices 0.42/0.15.
.subckt BNT_AND2 A AN B BN OUT OUTB phi0 phi2 phi3 VPWR VGND VPB VNB
* pass (bootstrapped) devices
XP1A phi0 BOOT OUT VNB sky130_fd_pr__nfet_01v8_lvt W=1.36 L=1.0
XP1B phi0 BOOT OUT VNB sky130_fd_pr__nfet_01v8_lvt W=1.36 L=1.0
XP2A phi0 BOOTB OUTB VNB sky130_fd_pr__nfet_01v8_lvt W=1.36 L=1.0
XP2B phi0 BOOTB OUTB VNB sky130_fd_pr__nfet_01v8_lvt W=1.36 L=1.0
* BOOT: precharge A series B, isolation; discharge isolation, AN || BN
XPA phi3 A n1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XPB n1 B n2 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XI1 n2 phi2 BOOT VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XI2 BOOT phi2 n3 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XDA n3 AN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XDB n3 BN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
* BOOTB: precharge AN || BN, isolation; discharge isolation, A series B
XQA phi3 AN n4 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XQB phi3 BN n4 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XI3 n4 phi2 BOOTB VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XI4 BOOTB phi2 n5 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XEA n5 A n6 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XEB n6 B VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
.ends BNT_AND2
