# needs: none
# OpenSTA reads each committed Liberty file and times tests/cases/sta_chain.v (three vl_inv_1) under
# tests/cases/sta_chain.sdc.  The reported path delay, both output edges, must be present, positive and
# equal (to 0.01 ps) to the sum of the three arcs worked out here from the same Liberty: bilinear table
# lookup, each stage's slew from the previous one, each load the next pin's rise/fall capacitance
# (the range's upper end, as OpenSTA takes it for max paths).
source $env(REPO)/tests/lib.tcl
kit::require mosmodels spiceinit
source $repo/scripts/libcompare.tcl
if {[catch {exec which sta}]} { fail "OpenSTA (sta) not found"; finish }
set f [open $repo/tests/cases/sta_chain.sdc]; set sdc [read $f]; close $f
regexp {set_input_transition\s+([0-9.]+)} $sdc -> slew0
regexp {set_load\s+([0-9.]+)} $sdc -> cport
foreach corner [dict keys $kit::corners] {
    set lf $repo/lib/vireo_link_$corner.lib
    if {![file exists $lf]} { fail "lib/vireo_link_$corner.lib not committed"; continue }
    set s [open sta_$corner.tcl w]
    puts $s "read_liberty $lf\nread_verilog $repo/tests/cases/sta_chain.v\nlink_design sta_chain\nread_sdc $repo/tests/cases/sta_chain.sdc"
    puts $s "report_checks -rise_to \[get_ports out\] -digits 6\nreport_checks -fall_to \[get_ports out\] -digits 6\nexit"
    close $s
    if {[catch {exec sta -no_splash -exit sta_$corner.tcl 2>@1} out]} { fail "$corner: sta failed: $out"; continue }
    set f [open sta_$corner.log w]; puts $f $out; close $f
    # each path report gives the data arrival time twice (path, then slack section): take the first
    set arr {}
    foreach rep [lrange [split [string map {Startpoint: \x01} $out] \x01] 1 end] {
        if {[regexp -line {^\s*([-0-9.]+)\s+data arrival time} $rep -> t]} { lappend arr - $t }
    }
    check {[llength $arr] == 4} "$corner: expected two path reports with an arrival time, found [expr {[llength $arr] / 2}]"
    if {[llength $arr] != 4} continue
    # the same sum worked out here: out rises when in falls (three inversions), and the other way round
    set T [lib::read $lf]
    set a [lib::arc $T vl_inv_1 Y A]
    set pin [lib::pin $T vl_inv_1 A]
    foreach {- sta} $arr outedge {rise fall} {
        set e [expr {$outedge eq "rise" ? "fall" : "rise"}]   ;# edge at in
        set slew $slew0; set sum 0
        foreach stage {1 2 3} {
            set oe [expr {$e eq "rise" ? "fall" : "rise"}]
            # a max path: OpenSTA loads it with the upper end of the pin's *_capacitance_range
            set load [expr {$stage < 3 ? [lindex [lib::nums [lib::attr $pin ${oe}_capacitance_range]] 1] : $cport}]
            set sum [expr {$sum + [lib::interp [dict get $a cell_$oe] $slew $load]}]
            set slew [lib::interp [dict get $a ${oe}_transition] $slew $load]
            set e $oe
        }
        puts [format "%s: out %s: sta %.6f ns, Liberty sum %.6f ns" $corner $outedge $sta $sum]
        check {$sta > 0} "$corner: out $outedge: arrival $sta not positive"
        check {abs($sta - $sum) <= 1e-5} "$corner: out $outedge: sta $sta against the Liberty sum $sum"
    }
}
finish
