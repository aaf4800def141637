# vl_rx_1, what it states as a current-mode cell: a Tcl dict read by the characterizer
# (scripts/characterize.tcl), the Liberty bench (tests/bench.tcl), scripts/funcsim.tcl and
# tests/stage1/cms_windows.tcl.
# role, line: a receiver; its pin A is a current-mode line that it terminates (holding it at its own
# Vm with A left to itself); `driver' is the cell its stated swing was measured with.
role receiver
line A
driver vl_wdrv_1
# With the driver at the near end of the reference wire (every length of tech/wire.tcl, every link
# corner), the far end settles (DC) with a swing within pp (V) and centred within centre (V) of the
# receiver's own termination voltage.  Extracted, 4 / 6 mm: 120 / 106 mV at tt, 117 / 106 mV at ss
# 1.08 V 125 C, 128 / 112 mV at ss 1.20 V 125 C, centred within 5 mV (docs/reports/link.md).  The
# smallest swing, pp's minimum, is the line swing S of the Liberty convention: the receiver is
# characterized with its input between Vm - S/2 and Vm + S/2 (docs/cms-liberty.md).
# Vm (its line left to itself): 0.606 V tt, 0.548 V ss 1.08 V 125 C, 0.606 V ss 1.20 V 125 C.
# Bias: none but the supply.  Static current: 85 / 42 / 89 uA with its line left to itself (the
# most); on the 4 mm link 58 uA with the line low (the line current included), 35 uA high (tt); the
# Liberty's leakage_power per state (line at Vm -/+ S/2).
swing {pp {0.08 0.16} centre 0.02}
