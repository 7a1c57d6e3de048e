// Inverter.
`timescale 1ns / 1ps
module fl_inv_1 (A, Y);
  input A;
  output Y;

  not (Y, A);
endmodule
