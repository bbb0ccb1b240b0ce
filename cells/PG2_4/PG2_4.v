// PG2_4 -- behavioural model of the phi2 clock gate (as sky130_fd_sc_hd__dlclkp for CLK).
// phi2 is the digital view of the power clock (1 while rising or high). The latch is
// transparent while phi2 and phi3 are both 0 (phi2's low quarter); GCLK = phi2 & latched GATE.
`timescale 1ps/1ps
module PG2_4(input GATE, input phi2, input phi3, output GCLK);
  reg q = 1'bx;
  always @* if (phi2 === 1'b0 && phi3 === 1'b0) q = GATE;
  assign GCLK = (phi2 === 1'b1) ? q : 1'b0;
endmodule
