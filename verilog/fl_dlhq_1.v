// D-latch, transparent while EN is high.
// Written by flatch verilog.
`timescale 1ns / 1ps
module fl_dlhq_1 (D, EN, Q);
  input D;
  input EN;
  output reg Q;

  always @(D or EN)
    if (EN)
      Q <= D;
endmodule
