# vl_rx_1, what it states as a current-mode cell (read by tests/stage1/drafts.tcl).
# With vl_wdrv_1 at the near end of the reference wire (every length of tech/wire.tcl, every link
# corner), the far end settles (DC) with a swing within pp (V) and centred within centre (V) of the
# receiver's own termination voltage (its Vm, the line left to it).  Extracted drafts: 106-128 mV,
# centred within 5 mV.  Bias: none but the supply; the termination draws 35-58 uA at tt.
swing {pp {0.08 0.16} centre 0.02}
