// vl_fill_1: filler, no logic.
module vl_fill_1 ();
endmodule
