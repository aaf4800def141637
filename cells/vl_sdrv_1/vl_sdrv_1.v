// vl_sdrv_1: strong (dynamic-overdrive) line driver (function).  A transition driver used beside
// vl_wdrv_1 on one line: its wide pair (MPS/MNS) pushes the line Y only while Y's logic level (read by
// its feedback inverter) differs from A, then lets go; vl_wdrv_1 holds the low-swing level.  Logically
// Y follows A.
module vl_sdrv_1 (input A, output Y);
  assign Y = A;
endmodule
