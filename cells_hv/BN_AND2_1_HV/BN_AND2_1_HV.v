// BN_AND2_1_HV -- thick-oxide variant; behavioural model of one BNCRL 2-input AND stage (dual-rail, 4-phase power clocks).
// Same convention as BN_BUF_1.v: phi0/phi2/phi3 are digital views of the trapezoidal clocks.
// The stage captures A&B on the rising edge of its phi0 and presents it on OUT (OUTB = ~OUT);
// an invalid dual-rail input pair (A == AN or B == BN, or not 0/1) gives X.
`timescale 1ps/1ps
module BN_AND2_1_HV(input A, input AN, input B, input BN, input phi0, input phi2, input phi3,
                 output OUT, output OUTB);
  reg state = 1'bx;
  wire valid = (A !== AN) && (A === 1'b0 || A === 1'b1) && (B !== BN) && (B === 1'b0 || B === 1'b1);
  always @(posedge phi0)
    state <= valid ? (A & B) : 1'bx;
  assign OUT  = state;
  assign OUTB = ~state;
endmodule
