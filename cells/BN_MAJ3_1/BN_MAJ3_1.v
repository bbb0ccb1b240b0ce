// BN_MAJ3_1 -- behavioural model of one BNCRL 3-input majority stage (the adder's carry; dual-rail,
// 4-phase power clocks). Same convention as BN_BUF_1.v: phi0/phi2/phi3 are digital views of the
// trapezoidal clocks. The stage captures MAJ(A,B,C) = AB+BC+CA on the rising edge of its phi0 and
// presents it on OUT (OUTB = ~OUT); an invalid dual-rail input pair (X == XN, or not 0/1) gives X.
`timescale 1ps/1ps
module BN_MAJ3_1(input A, input AN, input B, input BN, input C, input CN,
                 input phi0, input phi2, input phi3, output OUT, output OUTB);
  reg state = 1'bx;
  wire valid = (A !== AN) && (A === 1'b0 || A === 1'b1) && (B !== BN) && (B === 1'b0 || B === 1'b1)
            && (C !== CN) && (C === 1'b0 || C === 1'b1);
  always @(posedge phi0)
    state <= valid ? ((A & B) | (B & C) | (C & A)) : 1'bx;
  assign OUT  = state;
  assign OUTB = ~state;
endmodule
