#!/usr/bin/env tclsh
# Exploration runs behind two remarks of sizing.md (not part of the figures):
#   wave CELL LEN      one step run of the transmitter with CELL (a .cdl), printing the input, near and
#                      far ends, output, the strong pair's gates, fb and currents at chosen times (tt)
#   rate CELL LEN R    one PRBS period at R Gb/s: received or not, and the first loss (tt)
#   tclsh link/cms/strong/explore.tcl wave|rate CELL LEN ?R?    (runs under build/link-strong/explore)
set top [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
source $top/link/bench.tcl
source $top/link/cms.tcl
source $top/link/cms/strong/sdrv.tcl
lassign $argv what cell len rate
set out $top/build/link-strong/explore/$what/[file rootname [file tail $cell]]_$len
set cms::simdir $out/sim
set lb::kitdir $top/build/link-cms/kitcells
set corner [lindex [dict keys $link::corners] 0]
set lk [sdrv::link $top/build/ext/vl_wdrv_1/vl_wdrv_1.pex.spice [file normalize $cell] $top/build/ext/vl_rx_1/vl_rx_1.pex.spice $len $corner]
if {$what eq "rate"} {
    set r [lb::simulate $out/run $lk $corner [list prbs [expr {1.0 / $rate}]]]
    puts "$len um, $rate Gb/s: [expr {[dict get $r ok] ? "every bit" : "lost: [lindex [dict get $r why] 0]"}]"
    exit
}
set d [regsub {wrdata wave.txt [^\n]*} [lb::deck $lk $corner [list step $link::hold]] \
    "wrdata wave.txt v(lin) v(near) v(far) v(lout) v(xdrv2.gp) v(xdrv2.gn) v(xdrv2.fb) i(vsdrv) i(vsup)"]
exec {*}[lb::prepare $out/run $d]
set f [open $out/run/wave.txt]; gets $f; set rows [split [string trim [read $f]] \n]; close $f
set i 0
foreach t {0.99 1.02 1.04 1.06 1.08 1.1 1.15 1.2 1.25 1.3 1.4 1.5 1.6 1.8 2.0 2.3 3 6 10.9 11.05 11.1 11.2 11.3 11.5 11.8 12.2 13 20} {
    while {$i < [llength $rows] - 1 && [lindex $rows $i 0] < $t * 1e-9} { incr i }
    set r [lindex $rows $i]
    puts [format "%6.2f ns in %.2f near %.3f far %.3f out %.2f gp %.2f gn %.2f fb %.2f strong %6.3f mA all %6.3f mA" \
        [expr {[lindex $r 0] * 1e9}] {*}[lrange $r 1 7] [expr {[lindex $r 8] * 1e3}] [expr {-[lindex $r 9] * 1e3}]]
}
