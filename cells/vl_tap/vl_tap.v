// vl_tap: well tap, no logic.
module vl_tap ();
endmodule
