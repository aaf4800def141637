# The characterizer's view of a cell (scripts/characterize.tcl sources this): its function from
# cells/<c>/<c>.v (combinational `assign' statements), its arcs and input states, its drive, a
# current-mode cell's statement (cells/<c>/<c>.cms.tcl), its table grid and its extracted subcircuit.
namespace eval char {
    # Returns {inputs {..} outputs {..} assign {OUT expr ...}}; a cell without outputs has no logic.
    proc func {cell} {
        variable top
        set f [open $top/cells/$cell/$cell.v]; set t [read $f]; close $f
        regsub -all {//[^\n]*} $t {} t
        regsub -all {/\*.*?\*/} $t {} t
        # (plain string search: Tcl gives a whole RE the greediness of its first quantifier)
        if {![regexp -indices "module\\s+$cell\\s*\\(" $t m]} { error "$cell.v: no module $cell" }
        set rest [string range $t [expr {[lindex $m 1] + 1}] end]
        set ports [string range $rest 0 [expr {[string first ")" $rest] - 1}]]
        set body [string range $rest [expr {[string first ";" $rest] + 1}] [expr {[string first endmodule $rest] - 1}]]
        set in {}; set out {}; set dir {}
        foreach p [split $ports ,] {
            set w [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $p]
            if {![llength $w]} continue
            if {[lindex $w 0] in {input output inout}} { set dir [lindex $w 0] }
            if {[lindex $w end] in {input output inout wire}} { error "$cell.v: cannot read port list" }
            if {$dir eq "input"} { lappend in [lindex $w end] } elseif {$dir eq "output"} { lappend out [lindex $w end] } else {
                error "$cell.v: port [lindex $w end] is not an ANSI input/output"
            }
        }
        if {[regexp {\m(always|reg|initial)\M} $body]} { error "$cell.v: not combinational (sequential cells are not characterized yet)" }
        set asg {}
        foreach {- o e} [regexp -all -inline {assign\s+([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([^;]+);} $body] {
            dict set asg $o [string trim $e]
        }
        foreach o $out {
            if {![dict exists $asg $o]} { error "$cell.v: output $o has no assign" }
            foreach id [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} [dict get $asg $o]] {
                if {$id ni $in} { error "$cell.v: $o depends on $id, not an input" }
            }
            if {![regexp {^[A-Za-z0-9_\s~&|^()]+$} [dict get $asg $o]]} { error "$cell.v: operator outside ~ & | ^ ( ) in $o" }
        }
        return [dict create inputs $in outputs $out assign $asg]
    }
    # Value (0/1) of a Verilog expression of ~ & ^ | (same precedence order as Tcl's ! & ^ |).
    proc evalexpr {e vals} {
        set x [string map {~ !} $e]
        dict for {n v} $vals { regsub -all "\\m$n\\M" $x $v x }
        return [expr ($x) & 1]
    }
    # Arcs: for each input and output, the unateness and one sensitizing assignment of the other inputs
    # (the first in binary order).  Non-unate arcs (XOR) would need one table per side state: refused.
    proc arcs {fn} {
        set in [dict get $fn inputs]
        set arcs {}
        foreach o [dict get $fn outputs] {
            set e [dict get $fn assign $o]
            foreach p $in {
                set others [lsearch -all -inline -not -exact $in $p]
                set senses {}; set side {}; set found 0
                for {set k 0} {$k < (1 << [llength $others])} {incr k} {
                    set v {}
                    foreach q $others i [lsearch -all $others *] { dict set v $q [expr {($k >> $i) & 1}] }
                    set y0 [evalexpr $e [dict merge $v [list $p 0]]]
                    set y1 [evalexpr $e [dict merge $v [list $p 1]]]
                    if {$y0 == $y1} continue
                    lappend senses [expr {$y1 ? "positive_unate" : "negative_unate"}]
                    if {!$found} { set side $v; set found 1 }
                }
                if {![llength $senses]} continue
                set senses [lsort -unique $senses]
                if {[llength $senses] > 1} { error "$o depends non-unately on $p: not supported yet" }
                lappend arcs [dict create from $p to $o sense [lindex $senses 0] side $side]
            }
        }
        return $arcs
    }
    proc drive {cell} { return [expr {[regexp {_(\d+)$} $cell -> n] ? $n : 1}] }
    # A current-mode cell's statement (cells/<c>/<c>.cms.tcl): {} for a CMOS cell, else dict role
    # (driver|receiver), line (its line pin), rx (the receiver terminating the line: itself or the one
    # it names), S (the line swing: the receiver's smallest stated far-end swing, V), with (a driver
    # that works only beside another on its line, the strong one beside the weak: that one, else {}).
    proc cms {cell} {
        variable top
        set p $top/cells/$cell/$cell.cms.tcl
        if {![file exists $p]} { return {} }
        set f [open $p]; set d [regsub -all -line {^\s*#.*$} [read $f] ""]; close $f
        set rx [expr {[dict get $d role] eq "driver" ? [dict get $d receiver] : $cell}]
        if {$rx ne $cell} {
            set f [open $top/cells/$rx/$rx.cms.tcl]; set r [regsub -all -line {^\s*#.*$} [read $f] ""]; close $f
        } else { set r $d }
        return [dict create role [dict get $d role] line [dict get $d line] rx $rx S [lindex [dict get $r swing pp] 0] \
            with [expr {[dict exists $d companion] ? [dict get $d companion] : ""}]]
    }
    # the table's slews and loads; a line driver's loads are the reference wire's C at line_mm
    proc grid {cell} {
        set d [drive $cell]
        set m [cms $cell]
        if {[llength $m] && [dict get $m role] eq "driver"} {
            return [list [dict get $kit::char slews] [lmap l [dict get $kit::char line_mm] {fmt [expr {[wire::c] * $l * $d}]}]]
        }
        return [list [dict get $kit::char slews] [lmap l [dict get $kit::char loads] {expr {$l * $d}}]]
    }
    # subcircuit ports of the extracted cell, in order
    proc subckt {cell} {
        variable top
        set p $top/build/ext/$cell/$cell.pex.spice
        if {![file exists $p]} { error "$p missing (make ext)" }
        set f [open $p]; set t [read $f]; close $f
        if {[catch {spice::ports $t ctx_$cell} ports]} { error "$p: no subckt ctx_$cell" }
        return [list $p $ports]
    }
    proc fmt {x} { return [format %.6g $x] }
    proc states {fn} {
        set in [dict get $fn inputs]
        set S {}
        for {set k 0} {$k < (1 << [llength $in])} {incr k} {
            set v {}
            foreach q $in i [lsearch -all $in *] { dict set v $q [expr {($k >> ([llength $in] - 1 - $i)) & 1}] }
            lappend S $v
        }
        return $S
    }
    # Liberty-style `when` of an input state: A&!B
    proc when {state} {
        return [join [lmap {q v} $state {expr {$v ? $q : "!$q"}}] &]
    }
    # 0, or the line swing S when the arc ends on a line pin
    proc lineout {cell arc} {
        set m [cms $cell]
        return [expr {[llength $m] && [dict get $m line] eq [dict get $arc to] ? [dict get $m S] : 0}]
    }
}
