// Four-stage matched delay for the request.
`timescale 1ns / 1ps
module fl_dly4_1 (A, X);
  input A;
  output X;

  buf (X, A);
endmodule
