# needs: views
# lib/vireo_link.v: its specify delays are the committed typical Liberty's cell_rise/cell_fall at the
# point kit::char `specify` names (to the 1 ps the file prints), one line per Liberty arc; and it is the
# regenerated build/lib/vireo_link.v (same text outside specify numbers, those within the Liberty
# regeneration tolerance of scripts/libcompare.tcl plus the 0.5 ps of printing).
source $env(REPO)/tests/lib.tcl
kit::require mosmodels spiceinit
source $repo/scripts/libcompare.tcl
dict for {n v} $kit::corners { if {[lindex $v 0] eq "mos_tt"} { set corner $n } }
set T [lib::read $repo/lib/vireo_link_$corner.lib]
lassign [dict get $kit::char specify] si li
proc slurp {p} { set f [open $p]; set t [read $f]; close $f; return $t }
# module -> {rel out rise fall ...} from the specify blocks
proc specs {text} {
    set r {}
    foreach chunk [lrange [split [string map {endmodule \x01} $text] \x01] 0 end-1] {
        if {![regexp {module\s+(\w+)} $chunk -> m]} continue
        set body $chunk
        dict set r $m {}
        foreach {- a y dr df} [regexp -all -inline {\((\w+)\s*=>\s*(\w+)\)\s*=\s*\(\s*([-0-9.eE]+)\s*,\s*([-0-9.eE]+)\s*\)} $body] {
            dict lappend r $m [list $a $y $dr $df]
        }
    }
    return $r
}
set v [slurp $repo/lib/vireo_link.v]
set sp [specs $v]
set n 0
foreach c [lib::cells $T] {
    check {[dict exists $sp $c]} "$c: no module in lib/vireo_link.v"
    if {![dict exists $sp $c]} continue
    set want {}
    foreach p [lib::groups [lib::cell $T $c] pin] {
        foreach t [lib::groups [lindex $p 3] timing] {
            set rel [lib::attr [lindex $t 3] related_pin]
            set a [lib::arc $T $c [lindex $p 2] $rel]
            lappend want [list $rel [lindex $p 2] [lindex [dict get $a cell_rise] 2 $si $li] [lindex [dict get $a cell_fall] 2 $si $li]]
        }
    }
    check {[llength $want] == [llength [dict get $sp $c]]} "$c: [llength $want] Liberty arcs, [llength [dict get $sp $c]] specify lines"
    foreach w $want {
        lassign $w rel y r f
        set got [lsearch -inline -index 0 [lsearch -all -inline -index 1 [dict get $sp $c] $y] $rel]
        if {$got eq ""} { fail "$c: no specify ($rel => $y)"; continue }
        lassign $got - - gr gf
        check {abs($gr - $r) <= 0.0005 && abs($gf - $f) <= 0.0005} "$c ($rel => $y): specify ($gr, $gf), Liberty ($r, $f)"
        puts "$c ($rel => $y): specify ($gr, $gf) ns, Liberty ($r, $f) ns"
        incr n
    }
}
check {$n > 0} "no delays checked"
# committed against regenerated
set b [slurp [built lib/vireo_link.v]]
set numre {\(\s*([-0-9.eE]+)\s*,\s*([-0-9.eE]+)\s*\);}
check {[regsub -all $numre $v {(#,#);}] eq [regsub -all $numre $b {(#,#);}]} "lib/vireo_link.v differs from build/lib/vireo_link.v outside the delay figures"
foreach x [regexp -all -inline $numre $v] y [regexp -all -inline $numre $b] {
    if {[string is double -strict $x] && [string is double -strict $y]} {
        check {abs($x - $y) <= max($lib::rel * abs($y), $lib::abs_time) + 0.0005} "delay $x committed, $y regenerated"
    }
}
finish
