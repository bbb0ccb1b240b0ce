// BN_BUF_1_HV -- thick-oxide variant; behavioural model of one BNCRL buffer stage (dual-rail, 4-phase power clocks).
// Convention (used by src/yoboot/charact): phi0/phi2/phi3 here are digital views of the
// trapezoidal clocks, 1 while the clock is rising or high, 0 while falling or low.
// The stage captures IN/INB on the rising edge of its phi0 (the previous stage, on phi3,
// holds its output at the high plateau then) and presents the value on OUT/OUTB for the
// rest of the cycle; the electrical OUT/OUTB are valid during the phi0-high plateau only.
// An invalid dual-rail input (IN == INB) gives X, so a broken driver cannot look right.
// phi2/phi3 are ports for pin compatibility; the stage's logic does not depend on them.
`timescale 1ps/1ps
module BN_BUF_1_HV(input IN, input INB, input phi0, input phi2, input phi3,
                output OUT, output OUTB);
  reg state = 1'bx;
  always @(posedge phi0)
    state <= (IN !== INB && (IN === 1'b0 || IN === 1'b1)) ? IN : 1'bx;
  assign OUT  = state;
  assign OUTB = ~state;
endmodule
