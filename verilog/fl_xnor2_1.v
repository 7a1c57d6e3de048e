// Two-input exclusive NOR.
// Written by flatch verilog from lib/flatch_tt.lib.
// The specify delays are the typical Liberty's entries at 0.07 ns input slew and 0.008 pF load.
`timescale 1ns / 1ps
module fl_xnor2_1 (A, B, Y);
  input A;
  input B;
  output Y;

  xnor (Y, A, B);

  specify
    (A => Y) = (0.1188, 0.1343);
    (B => Y) = (0.1375, 0.1785);
  endspecify
endmodule
