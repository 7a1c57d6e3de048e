// Well and substrate tie with no logic.
// Written by flatch verilog.
`timescale 1ns / 1ps
module fl_tap ();
endmodule
