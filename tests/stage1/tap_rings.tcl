# needs: none
# Taps and guard rings, in every cell's .mag: each substrate or well tap shape (psubdiff, nsubdiff: a
# ring is drawn an arm a rect, vl_rx_1's ptap ring round the nFETs gated by A) holds a contact of its
# kind (a pad widening an arm for its contact is a shape of its own), and each such contact sits under
# Metal1 that reaches the rail of its kind (a label VSS for a ptap, VDD for an ntap) through Metal1
# alone.  So a ring collects on every arm, not only on the arm
# that happens to meet a rail.
# Damage that must be caught, one item alone: vl_rx_1's ring with the contacts of its top arm taken
# out (as it was drawn first: all on the bottom arm); the Metal1 over its left arm's contacts cut off
# from the rail.
source $env(REPO)/tests/lib.tcl
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
# a .mag's rects by layer, and its labels {layer name rect}
proc layout {text} {
    set L {}; set lab {}; set layer ""
    foreach l [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $l -> layer]} continue
        if {[lindex $l 0] eq "rect"} { dict lappend L $layer [lrange $l 1 4] }
        if {[lindex $l 0] eq "rlabel"} { lappend lab [list [lindex $l 1] [lindex $l 7] [lrange $l 2 5]] }
    }
    return [list $L $lab]
}
proc inside {a b} { lassign $a x1 y1 x2 y2; lassign $b X1 Y1 X2 Y2; expr {$x1 >= $X1 && $y1 >= $Y1 && $x2 <= $X2 && $y2 <= $Y2} }
proc touch {a b} { lassign $a x1 y1 x2 y2; lassign $b X1 Y1 X2 Y2; expr {$x1 <= $X2 && $X1 <= $x2 && $y1 <= $Y2 && $Y1 <= $y2} }
# the root of piece i in the caller's union-find array p
proc root {i} { upvar 1 p p; while {$p($i) != $i} { set i $p($i) }; return $i }
# the faults of one layout's taps: a list of lines
proc taps {cell text} {
    lassign [layout $text] L lab
    set m1 [expr {[dict exists $L metal1] ? [dict get $L metal1] : {}}]
    # Metal1 pieces: rects joined by touching (index -> piece)
    set n [llength $m1]
    for {set i 0} {$i < $n} {incr i} { set p($i) $i }
    for {set i 0} {$i < $n} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            if {[touch [lindex $m1 $i] [lindex $m1 $j]]} { set p([root $i]) [root $j] }
        }
    }
    set F {}
    foreach {tap cont rail} {psubdiff psubdiffcont VSS nsubdiff nsubdiffcont VDD} {
        if {![dict exists $L $tap]} continue
        set cs [expr {[dict exists $L $cont] ? [dict get $L $cont] : {}}]
        # the pieces holding a label of the rail
        set railp {}
        foreach x $lab {
            lassign $x ly name r
            if {$ly ne "metal1" || $name ne $rail} continue
            for {set i 0} {$i < $n} {incr i} { if {[inside $r [lindex $m1 $i]]} { lappend railp [root $i] } }
        }
        foreach t [dict get $L $tap] {
            set mine [lmap c $cs {if {[inside $c $t]} {set c} else continue}]
            if {![llength $mine]} { lappend F "$cell: $tap at {$t} holds no $cont"; continue }
            foreach c $mine {
                set ok 0
                for {set i 0} {$i < $n} {incr i} { if {[inside $c [lindex $m1 $i]] && [root $i] in $railp} { set ok 1 } }
                if {!$ok} { lappend F "$cell: $cont at {$c} is not under Metal1 that reaches $rail" }
            }
        }
    }
    return $F
}
set rings 0
foreach mag [lsort [glob $repo/cells/*/*.mag]] {
    set c [file rootname [file tail $mag]]
    set t [slurp $mag]
    set f [taps $c $t]
    lassign [layout $t] L
    set nt [expr {([dict exists $L psubdiff] ? [llength [dict get $L psubdiff]] : 0) + ([dict exists $L nsubdiff] ? [llength [dict get $L nsubdiff]] : 0)}]
    puts "$c: $nt tap shapes, [llength $f] faults"
    foreach x $f { fail $x }
    if {$c eq "vl_rx_1"} { set rx $t; set rings $nt }
}
check {$rings >= 4} "vl_rx_1: its ptap ring is not among the tap shapes ($rings)"

# damage, each on a copy of vl_rx_1's text
lassign [layout $rx] L
set top [lindex [lsort -integer -decreasing -index 1 [lmap r [dict get $L psubdiff] {expr {[lindex $r 2] - [lindex $r 0] > 500 ? $r : [continue]}}]] 0]
set cut $rx
foreach c [dict get $L psubdiffcont] { if {[inside $c $top]} { set cut [string map [list "rect $c\n" ""] $cut] } }
set f [taps vl_rx_1 $cut]
puts "top arm's contacts taken out: [join $f {; }]"
# (the arm and the pads that widen it for its contacts: each tap shape touching the arm, each now bare)
set shapes [lmap r [dict get $L psubdiff] {if {[touch $r $top] && [lindex $r 1] >= [lindex $top 1] - 10} {set r} else continue}]
check {[llength $f] == [llength $shapes] && [llength [lsearch -all $f "*holds no psubdiffcont*"]] == [llength $f]} "vl_rx_1 without contacts on its top arm: [llength $f] faults for the arm's [llength $shapes] shapes"
set left [lindex [lsort -integer -index 0 [lmap r [dict get $L psubdiff] {expr {[lindex $r 2] - [lindex $r 0] < 100 ? $r : [continue]}}]] 0]
set lc [lmap c [dict get $L psubdiffcont] {if {[inside $c $left] && ![inside $c $top]} {set c} else continue}]
if {![llength $lc]} { fail "vl_rx_1: no contacts on its left arm to cut off"; finish }
set over [lindex [lmap r [dict get $L metal1] {if {[inside [lindex $lc 0] $r]} {set r} else continue}] 0]
lassign $over x1 y1 x2 y2
set lifted [string map [list "rect $over\n" "rect $x1 [expr {$y1 + 60}] $x2 $y2\n"] $rx]
set f [taps vl_rx_1 $lifted]
puts "left arm's Metal1 lifted off the rail: [join $f {; }]"
check {[llength $lc] && [llength $f] == [llength $lc] && [string match "*not under Metal1 that reaches VSS*" [lindex $f 0]]} "vl_rx_1 with its left arm's Metal1 cut from the rail: [llength $f] faults for [llength $lc] contacts"
finish
