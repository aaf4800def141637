// vl_inv_1: function. Timing (specify) is added from the Liberty file into lib/vireo_link.v.
module vl_inv_1 (input A, output Y);
  assign Y = ~A;
endmodule
