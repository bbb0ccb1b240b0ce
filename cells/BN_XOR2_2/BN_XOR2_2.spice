* BN_XOR2_2 -- BNCRL 2-input XOR stage with BN_XOR2_1's circuit, sized for 10 fF of wire plus one
* BN_BUF_1 input on each output (BN_XOR2_1: 3 fF), schematic written from the circuit.
* After Yoo & Kang, Fig. 8 / Sec. 3.2: OUT = A^B, OUTB = ~(A^B), evaluated on phi0; precharge on phi3,
* isolation on phi2; rail selectors x = A ? phi3 : VGND, y = A ? VGND : phi3, 2:1 selectors
* p = B ? y : x, q = B ? x : y, one phi2 isolation device per bootstrap node (see BN_XOR2_1).
* Drive: what limits OUT at 10 fF is how far BOOT precharges through the selector chain
* (phi3 - rail selector - B selector - isolation) in a phi3 ramp, not the pass devices. On BN_XOR2_1's
* extracted netlist with 7 fF more on each output, at ss_100C_1v80 25 MHz: OUT high 1.694 V (1.743 V at
* its own 3 fF); pass L 1.0 -> 1.15: 1.692 V; a third pass finger: 1.668 V (more gate to precharge);
* isolation devices 0.78: 1.695 V; rail selectors 0.78: 1.725 V; B selectors 0.78: 1.733 V; all
* selectors 0.78: 1.765 V. So, as BN_BUF_2 grows BN_BUF_1's controls: the selectors grow, as far as
* the layout lets them: those gated by A, AN and BN rise into the notch to 0.94 (under the AN bridge
* and the phi2 pads); the B-gated pair (MPN, MQB) stands under the lowest input bridge and stays 0.52,
* as do the isolation devices. Pass devices as BN_XOR2_1 (two fingers 1.36/1.0 each, in the notch).
* Extracted, with 7 fF more on each output, ss_100C_1v80 25 MHz: OUT high 1.732 V (BN_XOR2_1: 1.694 V;
* BN_XOR2_1 at its own 3 fF: 1.743 V); fmax at 3 fF 50/35 MHz tt/ss (BN_XOR2_1: 35/25), same 31 sites.
* Design load 30 fF (was 10 fF): the first sizing was judged on R+C netlists that counted every
* coupling twice (reports/extraction.md); re-measured on the corrected extraction, 25 MHz:
* one pass finger left passes at tt up to 45 fF and fails at ss (1.60 V at 30 fF); at 30 fF, ss, 35 MHz the wider selectors hold OUT 44 mV above BN_XOR2_1's.
.subckt BN_XOR2_2 A AN B BN OUT OUTB phi0 phi2 phi3 VPWR VGND VPB VNB
* pass (bootstrapped) devices
XM1A phi0 BOOT OUT VNB sky130_fd_pr__nfet_01v8_lvt W=1.36 L=1.0
XM1B phi0 BOOT OUT VNB sky130_fd_pr__nfet_01v8_lvt W=1.36 L=1.0
XM6A phi0 BOOTB OUTB VNB sky130_fd_pr__nfet_01v8_lvt W=1.36 L=1.0
XM6B phi0 BOOTB OUTB VNB sky130_fd_pr__nfet_01v8_lvt W=1.36 L=1.0
* rail selectors on A
XMXA phi3 A x VNB sky130_fd_pr__nfet_01v8_lvt W=0.94 L=0.15
XMXN x AN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.94 L=0.15
XMYN phi3 AN y VNB sky130_fd_pr__nfet_01v8_lvt W=0.94 L=0.15
XMYA y A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.94 L=0.15
* selectors on B
XMPB x BN p VNB sky130_fd_pr__nfet_01v8_lvt W=0.94 L=0.15
XMPN y B p VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XMQB x B q VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XMQN y BN q VNB sky130_fd_pr__nfet_01v8_lvt W=0.94 L=0.15
* isolation, phi2
XM2 p phi2 BOOT VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XM7 q phi2 BOOTB VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
.ends BN_XOR2_2
