// Inverter.
// Written by flatch verilog from lib/flatch_tt.lib.
// The specify delays are the typical Liberty's entries at 0.07 ns input slew and 0.008 pF load.
`timescale 1ns / 1ps
module fl_inv_1 (A, Y);
  input A;
  output Y;

  not (Y, A);

  specify
    (A => Y) = (0.0631, 0.0585);
  endspecify
endmodule
