// BN_XOR2_1_HV -- thick-oxide variant; behavioural model of one BNCRL 2-input XOR stage (dual-rail, 4-phase power clocks).
// Same convention as BN_BUF_1.v: captures A^B on the rising edge of the cell's phi0; X when a
// dual-rail pair is invalid (A == AN or B == BN, or not 0/1). OUTB = ~OUT.
`timescale 1ps/1ps
module BN_XOR2_1_HV(input A, input AN, input B, input BN, input phi0, input phi2, input phi3,
                 output OUT, output OUTB);
  reg state = 1'bx;
  wire valid = (A !== AN) && (B !== BN) && (A === 1'b0 || A === 1'b1) && (B === 1'b0 || B === 1'b1);
  always @(posedge phi0)
    state <= valid ? (A ^ B) : 1'bx;
  assign OUT  = state;
  assign OUTB = ~state;
endmodule
