// Well and substrate tie with no logic.
`timescale 1ns / 1ps
module fl_tap ();
endmodule
