// vl_rx_1: current-mode line receiver (function).  A is the low-swing line it terminates (holding it at
// its own Vm, about VDD/2: link/cms/sizing.md); Y is full CMOS and follows A's logic level.
module vl_rx_1 (input A, output Y);
  assign Y = A;
endmodule
