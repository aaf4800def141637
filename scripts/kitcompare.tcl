#!/usr/bin/env tclsh
# Our cell next to the kit's, at typical, from the two Liberty files: area, leakage, and the FO4
# delay (load 4 x our input pin capacitance, input slew the one an FO4 stage itself gives; the kit
# cell is read at the same slew and load).  Prints a Markdown table.
#   tclsh scripts/kitcompare.tcl [-lib build/lib/vireo_link_typ_1p20V_25C.lib] [-pair {vl_inv_1 sg13g2_inv_1}]
set top [file dirname [file dirname [file normalize [info script]]]]
source $top/tech/kit.tcl
source $top/scripts/libcompare.tcl
kit::require sclib_typ
array set o [list -lib $top/build/lib/vireo_link_typ_1p20V_25C.lib -pair {vl_inv_1 sg13g2_inv_1}]
array set o $argv
lassign $o(-pair) ours theirs
set T [lib::read $o(-lib)]
set K [lib::read [kit::path sclib_typ]]
set L [expr {4 * [lib::attr [lib::pin $T $ours A] capacitance]}]
# the slews an FO4 chain settles to: each stage's output transition is the next one's input
set a [lib::arc $T $ours Y A]
set sr 0.05; set sf 0.05
for {set i 0} {$i < 50} {incr i} {
    set sr [lib::interp [dict get $a rise_transition] $sf $L]
    set sf [lib::interp [dict get $a fall_transition] $sr $L]
}
proc ps {x} { format %.1f [expr {1e3 * $x}] }
puts "FO4 load [ps $L] fF (4 x $ours input), input slews [ps $sf] ps (falling, for the rising output) and [ps $sr] ps (rising)\n"
puts "| figure | $ours | $theirs |\n|---|---|---|"
set rows {}
foreach {c Lib} [list $ours $T $theirs $K] {
    set a [lib::arc $Lib $c Y A]
    dict lappend rows "area (um2)" [lib::attr [lib::cell $Lib $c] area]
    dict lappend rows "input capacitance (fF)" [ps [lib::attr [lib::pin $Lib $c A] capacitance]]
    dict lappend rows "FO4 delay rise / fall (ps)" "[ps [lib::interp [dict get $a cell_rise] $sf $L]] / [ps [lib::interp [dict get $a cell_fall] $sr $L]]"
    dict lappend rows "output transition rise / fall (ps)" "[ps [lib::interp [dict get $a rise_transition] $sf $L]] / [ps [lib::interp [dict get $a fall_transition] $sr $L]]"
    dict lappend rows "leakage (pW)" [format %.1f [lib::attr [lib::cell $Lib $c] cell_leakage_power]]
}
dict for {k v} $rows { puts "| $k | [join $v { | }] |" }
