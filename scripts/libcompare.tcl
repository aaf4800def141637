# Liberty reading and comparison, the one place for it: scripts/verilog.tcl and the tests source this.
#   lib::read FILE              -> tree: list of nodes {g name args children} | {a name value} | {c name args}
#   lib::compare FILE_A FILE_B  -> list of differences (empty: same structure, every figure within tolerance)
#   lib::arc TREE CELL PIN REL  -> dict table-name -> {index_1 index_2 values} of that timing group
#   lib::interp TABLE S L       -> bilinear value at input slew S, load L (linear outside, as OpenSTA does)
#   tclsh scripts/libcompare.tcl A.lib B.lib   prints the differences, exit 1 if any
namespace eval lib {
    # Tolerances of a regenerated figure: times (ns) 1 % or 0.5 ps, whichever is larger; all else 1 %.
    variable rel 0.01
    variable abs_time 0.0005
    # groups whose numbers are times
    variable timegroups {cell_rise cell_fall rise_transition fall_transition}

    proc read {file} {
        set f [open $file]; set t [::read $f]; close $f
        regsub -all {/\*.*?\*/} $t { } t
        regsub -all {\\\n} $t { } t
        set toks [regexp -all -inline {"[^"]*"|[(){}:;,]|[^\s(){}:;,"]+} $t]
        set i 0
        set tree [body $toks i]
        if {$i < [llength $toks]} { error "$file: unexpected `[lindex $toks $i]' at token $i" }
        return $tree
    }
    # statements up to the closing brace or the end; i is the caller's token index
    proc body {toks iv} {
        upvar 1 $iv i
        set out {}
        while {$i < [llength $toks] && [lindex $toks $i] ne "\}"} {
            set name [lindex $toks $i]; incr i
            set t [lindex $toks $i]; incr i
            if {$t eq ":"} {
                set v {}
                while {[lindex $toks $i] ne ";"} {
                    if {$i >= [llength $toks]} { error "attribute $name: no `;'" }
                    lappend v [string trim [lindex $toks $i] \"]; incr i
                }
                incr i
                lappend out [list a $name [join $v]]
            } elseif {$t eq "("} {
                set args {}
                while {[lindex $toks $i] ne ")"} {
                    if {$i >= [llength $toks]} { error "$name: no `)'" }
                    set a [lindex $toks $i]; incr i
                    if {$a ne ","} { lappend args [string trim $a \"] }
                }
                incr i
                if {[lindex $toks $i] eq "\{"} {
                    incr i
                    set ch [body $toks i]
                    if {[lindex $toks $i] ne "\}"} { error "group $name ($args): no `\}'" }
                    incr i
                    lappend out [list g $name $args $ch]
                } else {
                    if {[lindex $toks $i] eq ";"} { incr i }
                    lappend out [list c $name $args]
                }
            } else {
                error "unexpected `$t' after `$name'"
            }
        }
        return $out
    }
    # the numbers of a value or argument list ("0.1, 0.2" strings are split)
    proc nums {x} {
        set n {}
        foreach s $x { foreach w [split $s ", "] { if {$w ne ""} { lappend n $w } } }
        return $n
    }
    # A table's interpolation between grid points against a simulation there (liberty_offgrid):
    # within 5 % of the simulated time or 2 ps, whichever is larger.
    variable offgrid_rel 0.05
    variable offgrid_abs 0.002
    proc offgrid_ok {tab sim} {
        variable offgrid_rel; variable offgrid_abs
        return [expr {abs($tab - $sim) <= max($offgrid_rel * abs($sim), $offgrid_abs)}]
    }
    proc close_enough {a b time} {
        variable rel; variable abs_time
        set tol [expr {$rel * max(abs($a), abs($b))}]
        if {$time} { set tol [expr {max($tol, $abs_time)}] }
        return [expr {abs($a - $b) <= $tol}]
    }
    # compare two value lists: numbers within tolerance, anything else exactly
    variable counted 0   ;# numbers compared by the last lib::compare (a comparison of nothing is no check)
    proc same {x y time} {
        variable counted
        set nx [nums $x]; set ny [nums $y]
        if {[llength $nx] != [llength $ny]} { return 0 }
        foreach a $nx b $ny {
            if {[string is double -strict $a] && [string is double -strict $b]} {
                incr counted
                if {![close_enough $a $b $time]} { return 0 }
            } elseif {$a ne $b} { return 0 }
        }
        return 1
    }
    proc compare {fa fb} {
        variable counted 0
        return [cmptree [read $fa] [read $fb] {} 0]
    }
    proc cmptree {ta tb path time} {
        variable timegroups
        set d {}
        if {[llength $ta] != [llength $tb]} {
            lappend d "$path: [llength $ta] statements against [llength $tb]"
            return $d
        }
        foreach na $ta nb $tb {
            lassign $na ka name xa ca; lassign $nb kb nameb xb cb
            set here "$path/$name"
            if {$ka ne $kb || $name ne $nameb} { lappend d "$path: `$name' against `$nameb'"; continue }
            set t [expr {$time || $name in $timegroups}]
            switch $ka {
                a { if {![same $xa $xb $t]} { lappend d "$here: $xa against $xb" } }
                c { if {![same $xa $xb $t]} { lappend d "$here: ($xa) against ($xb)" } }
                g {
                    # group names (cell, pin, ...) must match exactly; table index/values go through `same'
                    if {$xa ne $xb} { lappend d "$path: $name ($xa) against ($xb)"; continue }
                    lappend d {*}[cmptree $ca $cb "$here\($xa\)" $t]
                }
            }
        }
        return $d
    }

    # --- lookups -------------------------------------------------------------------------------------
    proc groups {nodes type} {
        set r {}
        foreach n $nodes { if {[lindex $n 0] eq "g" && [lindex $n 1] eq $type} { lappend r $n } }
        return $r
    }
    proc group {nodes type name} {
        foreach n [groups $nodes $type] { if {[lindex $n 2] eq $name} { return [lindex $n 3] } }
        error "no $type ($name)"
    }
    proc attr {nodes name} {
        foreach n $nodes { if {[lindex $n 0] in {a c} && [lindex $n 1] eq $name} { return [lindex $n 2] } }
        error "no attribute $name"
    }
    proc library {tree} { return [lindex [groups $tree library] 0 3] }
    proc cells {tree} { return [lmap n [groups [library $tree] cell] {lindex $n 2}] }
    proc cell {tree c} { return [group [library $tree] cell $c] }
    proc pin {tree c p} { return [group [cell $tree $c] pin $p] }
    proc arc {tree c p rel} {
        foreach t [groups [pin $tree $c $p] timing] {
            set ch [lindex $t 3]
            if {[attr $ch related_pin] ne $rel} continue
            set r {}
            foreach g [lindex $t 3] {
                if {[lindex $g 0] ne "g"} continue
                set tab [lindex $g 3]
                dict set r [lindex $g 1] [list [nums [attr $tab index_1]] [nums [attr $tab index_2]] \
                    [lmap row [attr $tab values] {nums $row}]]
            }
            dict set r sense [attr $ch timing_sense]
            return $r
        }
        error "$c: no timing $rel -> $p"
    }
    proc interp {table s l} {
        lassign $table I1 I2 V
        lassign [bracket $I1 $s] i x
        lassign [bracket $I2 $l] j y
        set a [lindex $V $i $j]; set b [lindex $V $i [expr {$j+1}]]
        set c [lindex $V [expr {$i+1}] $j]; set e [lindex $V [expr {$i+1}] [expr {$j+1}]]
        return [expr {(1-$x)*(1-$y)*$a + (1-$x)*$y*$b + $x*(1-$y)*$c + $x*$y*$e}]
    }
    # interval index and fraction of v in axis I (the end intervals extend outwards)
    proc bracket {I v} {
        set i 0
        while {$i < [llength $I] - 2 && $v > [lindex $I [expr {$i+1}]]} { incr i }
        set a [lindex $I $i]; set b [lindex $I [expr {$i+1}]]
        return [list $i [expr {($v - $a) / double($b - $a)}]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set d [lib::compare {*}$argv]
    foreach x $d { puts $x }
    puts "[llength $d] difference(s) in $lib::counted numbers compared"
    exit [expr {[llength $d] ? 1 : 0}]
}
