// vl_wdrv_1: weak current-mode line driver (function).  Y is a low-swing line: on the reference wire
// terminated by vl_rx_1 it sits about 50-60 mV either side of the receiver's Vm (link/cms/sizing.md);
// logically Y follows A.
module vl_wdrv_1 (input A, output Y);
  assign Y = A;
endmodule
