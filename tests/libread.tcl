# The tests' own Liberty reader, apart from the flow's (scripts/libcompare.tcl), for checks that hold a
# view or a report to the Liberty files: a group's text, an attribute, a timing table, bilinear lookup.
#   source tests/libread.tcl; lr::group TEXT KIND NAME; lr::attr GROUPTEXT NAME; lr::table PINTEXT REL KIND
namespace eval lr {
    namespace export group attr nums table lookup groups
    # the text of the group `kind (name) {...}' inside text, or ""
    proc group {text kind name} {
        if {![regexp -indices "(?:^|\\s)$kind \\(\"?$name\"?\\) \u007b" $text m]} { return "" }
        set i [lindex $m 1]; set d 1; set n [string length $text]
        while {$d && [incr i] < $n} {
            switch -- [string index $text $i] { "\{" { incr d } "\}" { incr d -1 } }
        }
        return [string range $text [lindex $m 1]+1 $i-1]
    }
    proc attr {text name} {
        # an attribute of the group itself (not of a group inside it)
        set depth 0
        foreach l [split $text \n] {
            if {!$depth && [regexp "^\\s*$name\\s*:\\s*\"?(\[^\";\]+)\"?\\s*;" $l -> v]} { return [string trim $v] }
            incr depth [expr {[regexp -all "\\\{" $l] - [regexp -all "\\\}" $l]}]
        }
        error "no attribute $name"
    }
    proc nums {s} { lmap x [split [string map {\" "" \\ "" \n " "} $s] ", "] { if {$x eq ""} continue; set x } }
    # a table {index_1 index_2 values(rows by index_1)} of the timing group related to pin rel
    proc table {pintext rel kind} {
        set t $pintext
        while {[regexp -indices "timing \\(\\) \u007b" $t m]} {
            set i [lindex $m 1]; set d 1
            while {$d} { incr i; switch -- [string index $t $i] { "\{" { incr d } "\}" { incr d -1 } } }
            set g [string range $t [lindex $m 1]+1 $i-1]
            set t [string range $t $i+1 end]
            if {[attr $g related_pin] ne $rel} continue
            if {![regexp "$kind \\(\[^)\]*\\) \u007b(\[^\u007d\]*)\u007d" $g -> tb]} { error "no $kind" }
            regexp {index_1\s*\(([^)]*)\)} $tb -> i1; regexp {index_2\s*\(([^)]*)\)} $tb -> i2; regexp {values\s*\(([^)]*)\)} $tb -> vs
            set i1 [nums $i1]; set i2 [nums $i2]; set v [nums $vs]
            if {[llength $v] != [llength $i1] * [llength $i2]} { error "$kind: [llength $v] values for [llength $i1] x [llength $i2]" }
            set rows {}; for {set r 0} {$r < [llength $i1]} {incr r} { lappend rows [lrange $v [expr {$r * [llength $i2]}] [expr {($r + 1) * [llength $i2] - 1}]] }
            return [list $i1 $i2 $rows]
        }
        error "no timing related to $rel"
    }
    # bilinear in (index_1, index_2), straight on past the ends
    proc seg {axis x} {
        set k 0
        while {$k < [llength $axis] - 2 && $x > [lindex $axis $k+1]} { incr k }
        return [list $k [expr {($x - [lindex $axis $k]) / double([lindex $axis $k+1] - [lindex $axis $k])}]]
    }
    proc lookup {tb x y} {
        lassign $tb i1 i2 v
        lassign [seg $i1 $x] a u; lassign [seg $i2 $y] b w
        set p [lindex $v $a $b]; set q [lindex $v $a [expr {$b + 1}]]; set r [lindex $v [expr {$a + 1}] $b]; set s [lindex $v [expr {$a + 1}] [expr {$b + 1}]]
        expr {(1 - $u) * ((1 - $w) * $p + $w * $q) + $u * ((1 - $w) * $r + $w * $s)}
    }

    # every group `kind (name) {...}' directly or deeper inside text: list of {name text}
    proc groups {text kind} {
        set r {}
        while {[regexp -indices "(?:^|\\s)$kind \\(\"?(\[^)\"\]*)\"?\\) \u007b" $text m nm]} {
            set name [string range $text {*}$nm]
            set i [lindex $m 1]; set d 1; set n [string length $text]
            while {$d && [incr i] < $n} { switch -- [string index $text $i] { "\{" { incr d } "\}" { incr d -1 } } }
            lappend r [list $name [string range $text [lindex $m 1]+1 $i-1]]
            set text [string range $text $i+1 end]
        }
        return $r
    }
}
