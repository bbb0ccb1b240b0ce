* Eight extracted BN_BUF_1 stages in a row, written apart from the bench's generator: the independent check of the chain bench
* (yoboot.charact.chain).  tests/test_chain_bench.py fills in the two paths, runs `ngspice -b` on it and
* compares each stage's OUT high (min over vectors 4..26, mid phi0-plateau) with the bench's.
*
* tt, 25 MHz (T = 40 ns), VDD 1.8 V.  Power clock k is a trapezoid starting to rise at k*T/4, a quarter
* period each for rise, plateau, fall and rest.  Data: the 28 bits 1010 011011110110001101001011 (a warm-up
* that drives every rail once, then the library's LFSR, x^7 + x^6 + 1 from 0x5A), bit n a phase-1 pulse in
* cycle n on IN (on INB when 0).  Stage j runs on
* phase (2 + j) mod 4 as its phi0, phi2 and phi3 two and three phases on; every output carries 10 fF of wire
* (BN_BUF_1's design load) besides the next stage's inputs.
.lib {MODEL_LIB} tt
.temp 25
.include {BN_BUF_1}
.option numdgt=6

Vvpwr vpwr 0 1.8
Vp0 p0 0 PULSE(0 1.8 0n 10n 10n 10n 40n)
Vp1 p1 0 PULSE(0 1.8 10n 10n 10n 10n 40n)
Vp2 p2 0 PULSE(0 1.8 20n 10n 10n 10n 40n)
Vp3 p3 0 PULSE(0 1.8 30n 10n 10n 10n 40n)

* the bit of cycle n, held from n*T + 5 ns (phase 1 is at 0 V there) to the next
Vbit bit 0 PWL(0 0 5n 0 5.01n 1 45n 1 45.01n 0 85n 0 85.01n 1 125n 1 125.01n 0 205n 0 205.01n 1
+ 285n 1 285.01n 0 325n 0 325.01n 1 485n 1 485.01n 0 525n 0 525.01n 1 605n 1 605.01n 0 725n 0 725.01n 1
+ 805n 1 805.01n 0 845n 0 845.01n 1 885n 1 885.01n 0 965n 0 965.01n 1 1005n 1 1005.01n 0 1045n 0 1045.01n 1
+ 1125n 1 1125.01n 0)
Bin n0 0 V = v(p1) * v(bit)
Binb n0b 0 V = v(p1) * (1 - v(bit))

* .subckt BN_BUF_1 phi3 phi0 phi2 VGND VPWR VPB VNB IN INB OUT OUTB
X0 p1 p2 p0 0 vpwr vpwr 0 n0 n0b n1 n1b BN_BUF_1
X1 p2 p3 p1 0 vpwr vpwr 0 n1 n1b n2 n2b BN_BUF_1
X2 p3 p0 p2 0 vpwr vpwr 0 n2 n2b n3 n3b BN_BUF_1
X3 p0 p1 p3 0 vpwr vpwr 0 n3 n3b n4 n4b BN_BUF_1
X4 p1 p2 p0 0 vpwr vpwr 0 n4 n4b n5 n5b BN_BUF_1
X5 p2 p3 p1 0 vpwr vpwr 0 n5 n5b n6 n6b BN_BUF_1
X6 p3 p0 p2 0 vpwr vpwr 0 n6 n6b n7 n7b BN_BUF_1
X7 p0 p1 p3 0 vpwr vpwr 0 n7 n7b n8 n8b BN_BUF_1
C1 n1 0 10f
C1b n1b 0 10f
C2 n2 0 10f
C2b n2b 0 10f
C3 n3 0 10f
C3b n3b 0 10f
C4 n4 0 10f
C4b n4b 0 10f
C5 n5 0 10f
C5b n5b 0 10f
C6 n6 0 10f
C6b n6b 0 10f
C7 n7 0 10f
C7b n7b 0 10f
C8 n8 0 10f
C8b n8b 0 10f

.control
set wr_singlescale
set wr_vecnames
tran 0.1n 1200n
wrdata chain8.dat n1 n1b n2 n2b n3 n3b n4 n4b n5 n5b n6 n6b n7 n7b n8 n8b
quit
.endc
.end
