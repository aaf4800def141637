// vl_chain: the routed test block (scripts/pnr.tcl): a chain of vl_inv_1 with the current-mode link
// in its middle: the transmitter, vl_wdrv_1 and vl_sdrv_1 on one net (two drivers, their Y pins
// joined by the router), driving vl_rx_1 over a short net (the long net comes with the link block);
// the taps are added by OpenROAD's tapcell.  An even count of inverters and a non-inverting link, so
// y follows a.
module vl_chain (input a, output y);
  wire n1, n2, n3, n4, n5, n6, n7, n8, line, n9, n10, n11, n12, n13, n14, n15, n16;
  vl_inv_1 u0 (.A(a), .Y(n1));
  vl_inv_1 u1 (.A(n1), .Y(n2));
  vl_inv_1 u2 (.A(n2), .Y(n3));
  vl_inv_1 u3 (.A(n3), .Y(n4));
  vl_inv_1 u4 (.A(n4), .Y(n5));
  vl_inv_1 u5 (.A(n5), .Y(n6));
  vl_inv_1 u6 (.A(n6), .Y(n7));
  vl_inv_1 u7 (.A(n7), .Y(n8));
  vl_wdrv_1 tx (.A(n8), .Y(line));
  vl_sdrv_1 txs (.A(n8), .Y(line));
  vl_rx_1 rx (.A(line), .Y(n9));
  vl_inv_1 u8 (.A(n9), .Y(n10));
  vl_inv_1 u9 (.A(n10), .Y(n11));
  vl_inv_1 u10 (.A(n11), .Y(n12));
  vl_inv_1 u11 (.A(n12), .Y(n13));
  vl_inv_1 u12 (.A(n13), .Y(n14));
  vl_inv_1 u13 (.A(n14), .Y(n15));
  vl_inv_1 u14 (.A(n15), .Y(n16));
  vl_inv_1 u15 (.A(n16), .Y(y));
endmodule
