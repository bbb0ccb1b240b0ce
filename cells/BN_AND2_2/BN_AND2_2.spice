* BN_AND2_2 -- BNCRL 2-input AND stage with BN_AND2_1's circuit, sized for 10 fF of wire plus one
* BN_BUF_1 input on each output (BN_AND2_1: 3 fF), schematic written from the circuit.
* After Yoo & Kang, Fig. 8: OUT = A&B, OUTB = ~(A&B), evaluated on phi0; precharge/isolation on
* phi2/phi3. BOOT is precharged from phi3 through A series B and discharged through AN || BN;
* BOOTB is precharged through AN || BN and discharged through A series B.
* Drive: BN_AND2_1's extracted netlist with 7 fF more on each output reaches only 1.655 V (OUTB) /
* 1.68 V (OUT) at ss_100C_1v80 (1.704 V at its own 3 fF). What sets the level is the bootstrap: the
* pass fingers' gate capacitance against BOOT's ~2 fF of wiring. In the extracted netlist at 10 fF
* and ss: pass L 1.0 -> 1.15 gives 1.705/1.723 V; a third finger per output 1.774/1.78 V but costs
* 2.6 um (the cell would pass the 15 um latch-up reach); shorter fingers fail (L 0.8: 1.56 V).
* The control devices cannot grow in this footprint: the A-B stack is already 1.04 (its maximum
* under the A pads), the rest fill the lower-half lvt strip (0.52), as in BN_BUF_2.
* So: pass devices 2 fingers W=1.36 (the notch's full height) L=1.15 (the longest that fits one more
* site), controls as BN_AND2_1.
* Design load 30 fF (was 10 fF): the first sizing was judged on R+C netlists that counted every
* coupling twice (reports/extraction.md); re-measured on the corrected extraction, 25 MHz:
* one pass finger left gives 1.59 V at 30 fF, tt (passes at 20 fF).
.subckt BN_AND2_2 A AN B BN OUT OUTB phi0 phi2 phi3 VPWR VGND VPB VNB
* pass (bootstrapped) devices
XM1A phi0 BOOT OUT VNB sky130_fd_pr__nfet_01v8_lvt W=1.36 L=1.15
XM1B phi0 BOOT OUT VNB sky130_fd_pr__nfet_01v8_lvt W=1.36 L=1.15
XM6A phi0 BOOTB OUTB VNB sky130_fd_pr__nfet_01v8_lvt W=1.36 L=1.15
XM6B phi0 BOOTB OUTB VNB sky130_fd_pr__nfet_01v8_lvt W=1.36 L=1.15
* BOOT precharge: phi3 -[A]- p1 -[B]- p -[phi2]- BOOT
XMPA phi3 A p1 VNB sky130_fd_pr__nfet_01v8_lvt W=1.04 L=0.15
XMPB p1 B p VNB sky130_fd_pr__nfet_01v8_lvt W=1.04 L=0.15
XM2 p phi2 BOOT VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
* BOOT discharge: BOOT -[phi2]- d -[AN || BN]- VGND
XM4 BOOT phi2 d VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XMDA d AN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XMDB d BN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
* BOOTB precharge: phi3 -[AN || BN]- pb -[phi2]- BOOTB
XMPAN phi3 AN pb VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XMPBN phi3 BN pb VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XM7 pb phi2 BOOTB VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
* BOOTB discharge: BOOTB -[phi2]- db1 -[B]- db2 -[A]- VGND (B next to the isolation device, so
* that A's gate sits at the chain's end where its pad has room)
XM9 BOOTB phi2 db1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XMDBB db1 B db2 VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XMDAB db2 A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
.ends BN_AND2_2
