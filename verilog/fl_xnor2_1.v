// Two-input exclusive NOR.
`timescale 1ns / 1ps
module fl_xnor2_1 (A, B, Y);
  input A;
  input B;
  output Y;

  xnor (Y, A, B);
endmodule
