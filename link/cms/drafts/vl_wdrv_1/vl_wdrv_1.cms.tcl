# vl_wdrv_1, what it states as a current-mode cell (read by tests/stage1/drafts.tcl).
# Unterminated (a capacitor of the reference wire's C at cap_um, no termination), t ns after an input
# edge, at every link corner: the high level |VTp|-ish under VDD and the low level VTn-ish.  The
# limiters cut off only into subthreshold, so the levels creep on (about 70-100 mV a decade of time:
# link/cms/sizing.md) and are stated at one time.  Extracted draft: high 0.818 / 0.705 / 0.825 V, low
# 0.390 / 0.380 / 0.380 V (tt, ss 1.08 V, ss 1.20 V).
levels {cap_um 4000 t 20 hi_below {0.30 0.45} lo {0.30 0.45}}
