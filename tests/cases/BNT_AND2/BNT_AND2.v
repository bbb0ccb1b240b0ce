// BNT_AND2 -- behavioural model of the test-case AND2 stage (same convention as BN_BUF_1.v):
// captures A&B at posedge phi0; X when either dual-rail pair is invalid; OUTB = ~OUT.
`timescale 1ps/1ps
module BNT_AND2(input A, input AN, input B, input BN, input phi0, input phi2, input phi3,
                output OUT, output OUTB);
  wire valid = (A !== AN) && (A === 1'b0 || A === 1'b1) && (B !== BN) && (B === 1'b0 || B === 1'b1);
  reg state = 1'bx;
  always @(posedge phi0)
    state <= valid ? (A & B) : 1'bx;
  assign OUT  = state;
  assign OUTB = ~state;
endmodule
