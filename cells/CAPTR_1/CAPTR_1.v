// CAPTR_1 -- behavioural model of the dual-rail capture latch with asynchronous reset.
// RESET_B low forces Q = 0 whatever IN/INB do; otherwise as CAPT_1: IN high sets Q, INB high
// clears it, both low hold, both high give X.
`timescale 1ps/1ps
module CAPTR_1(input IN, input INB, input RESET_B, output Q);
  reg state = 1'bx;
  always @* begin
    if (RESET_B === 1'b0) state = 1'b0;
    else if (RESET_B !== 1'b1) state = 1'bx;
    else if (IN === 1'b1 && INB === 1'b1) state = 1'bx;
    else if (IN === 1'b1) state = 1'b1;
    else if (INB === 1'b1) state = 1'b0;
  end
  assign Q = state;
endmodule
