// CAPT_2 -- behavioural model of the dual-rail capture latch (CAPT_1 with twice the output drive).
// IN/INB are the return-to-zero rails of a BN stage (one of them pulses high during the stage's
// phi0, both low otherwise). IN high sets Q, INB high clears it; with both low Q holds.
// Both high never happens in a working pipeline: the model gives X then, so a broken driver
// cannot look right.
`timescale 1ps/1ps
module CAPT_2(input IN, input INB, output Q);
  reg state = 1'bx;
  always @* begin
    if (IN === 1'b1 && INB === 1'b1) state = 1'bx;
    else if (IN === 1'b1) state = 1'b1;
    else if (INB === 1'b1) state = 1'b0;
  end
  assign Q = state;
endmodule
