// Four-stage matched delay for the request.
// Written by flatch verilog from lib/flatch_tt.lib.
// The specify delays are the typical Liberty's entries at 0.07 ns input slew and 0.008 pF load.
`timescale 1ns / 1ps
module fl_dly4_1 (A, X);
  input A;
  output X;

  buf (X, A);

  specify
    (A => X) = (0.2294, 0.2710);
  endspecify
endmodule
