// vireo-link cells: function and timing.  Written by scripts/verilog.tcl; do not edit.
// specify delays (rise, fall of the output) = vireo_link_typ_1p20V_25C.lib cell_rise/cell_fall at
// input slew index 2 and load index 4 (0-based) of each cell's own tables; each specify block
// names the slew and load of that point (a line driver's load axis is its line's capacitance).
`timescale 1ns/1ps

// vl_fill_1: filler, no logic.
module vl_fill_1 ();
endmodule

// vl_inv_1: function. Timing (specify) is added from the Liberty file into lib/vireo_link.v.
module vl_inv_1 (input A, output Y);
  assign Y = ~A;
  specify
    // A -> Y at input slew 0.08 ns, load 0.02 pF
    (A => Y) = (0.102, 0.090);
  endspecify
endmodule

// vl_rx_1: current-mode line receiver (function).  A is the low-swing line it terminates (holding it at
// its own Vm, about VDD/2: link/cms/sizing.md); Y is full CMOS and follows A's logic level.
module vl_rx_1 (input A, output Y);
  assign Y = A;
  specify
    // A -> Y at input slew 0.08 ns, load 0.02 pF
    (A => Y) = (0.353, 0.351);
  endspecify
endmodule

// vl_sdrv_1: strong (dynamic-overdrive) line driver (function).  A transition driver used beside
// vl_wdrv_1 on one line: its wide pair (MPS/MNS) pushes the line Y only while Y's logic level (read by
// its feedback inverter) differs from A, then lets go; vl_wdrv_1 holds the low-swing level.  Logically
// Y follows A.
module vl_sdrv_1 (input A, output Y);
  assign Y = A;
  specify
    // A -> Y at input slew 0.08 ns, load 0.533728 pF
    (A => Y) = (0.159, 0.171);
  endspecify
endmodule

// vl_tap: well tap, no logic.
module vl_tap ();
endmodule

// vl_wdrv_1: weak current-mode line driver (function).  Y is a low-swing line: on the reference wire
// terminated by vl_rx_1 it sits about 50-60 mV either side of the receiver's Vm (link/cms/sizing.md);
// logically Y follows A.
module vl_wdrv_1 (input A, output Y);
  assign Y = A;
  specify
    // A -> Y at input slew 0.08 ns, load 0.533728 pF
    (A => Y) = (0.531, 0.466);
  endspecify
endmodule
