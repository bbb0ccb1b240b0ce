// ENTRY_2 -- behavioural model (same function as ENTRY_1, twice its output drive): static D into a BNCRL pipeline as dual-rail OUT/OUTB.
// phi0 here is the digital view of the cell's power clock (1 while rising or high, 0 while
// falling or low), as for the BN models. The latch is transparent while phi0 and phi1 are both 0
// (phi0's low quarter) and holds from phi0's rise until phi1 has fallen; OUT/OUTB are return-to-zero rails: the latched value (OUT) or its
// complement (OUTB) while phi0 is 1, both 0 otherwise.
`timescale 1ps/1ps
module ENTRY_2(input D, input phi0, input phi1, output OUT, output OUTB);
  reg q = 1'bx;
  always @* if (phi0 === 1'b0 && phi1 === 1'b0) q = D;
  assign OUT  = (phi0 === 1'b1) ? q  : 1'b0;
  assign OUTB = (phi0 === 1'b1) ? ~q : 1'b0;
endmodule
