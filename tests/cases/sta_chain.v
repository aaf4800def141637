// sta_chain: three vl_inv_1 in a row, for tests/stage1/sta.tcl (OpenSTA on the Liberty files).
module sta_chain (input in, output out);
  wire n1, n2;
  vl_inv_1 u1 (.A(in), .Y(n1));
  vl_inv_1 u2 (.A(n1), .Y(n2));
  vl_inv_1 u3 (.A(n2), .Y(out));
endmodule
