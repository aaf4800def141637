# Reading a SPICE netlist as SPICE does: a line whose first character is `*' is a comment, a line whose
# first character is `+' continues the statement before it (comment and blank lines between are
# skipped), keywords are case-insensitive.  A subcircuit's ports are the names on its .subckt statement
# after its name, up to its parameters (a `params:' keyword or the first name=value).  Every flow step
# that reads a subcircuit's ports reads them here (CDL, extracted netlists).
#   source scripts/spice.tcl; spice::ports TEXT NAME; spice::subckts TEXT; spice::statements TEXT
namespace eval spice {
    # the statements of a netlist text: list of {first-line last-line text} (0-based line numbers;
    # continuation lines joined with one space, comment and blank lines dropped)
    proc statements {text} {
        set S {}
        set n -1
        foreach l [split [string map {\r ""} $text] \n] {
            incr n
            if {[string index $l 0] eq "*" || [string trim $l] eq ""} continue
            if {[string index $l 0] eq "+"} {
                if {![llength $S]} { error "line [expr {$n + 1}]: a `+' continuation with no statement before it" }
                lassign [lindex $S end] a - t
                lset S end [list $a $n "$t [string range $l 1 end]"]
                continue
            }
            lappend S [list $n $n $l]
        }
        return $S
    }
    # a .subckt statement's text: {name ports} or {} if it is not one
    proc parse {stmt} {
        set w [regexp -all -inline {\S+} $stmt]
        if {![string equal -nocase [lindex $w 0] .subckt] || [llength $w] < 2} { return {} }
        set ports {}
        foreach x [lrange $w 2 end] {
            if {[string equal -nocase $x params:] || [string first = $x] >= 0} break
            lappend ports $x
        }
        return [list [lindex $w 1] $ports]
    }
    # every subcircuit: dict name -> ports, in the order written
    proc subckts {text} {
        set D {}
        foreach s [statements $text] {
            set p [parse [lindex $s 2]]
            if {[llength $p]} { dict set D {*}$p }
        }
        return $D
    }
    # the ports of subcircuit name (its name matched without case); an error if it is not there
    proc ports {text name} { lindex [parse [lindex [statement $text $name] 2]] 1 }
    # the statement of subcircuit name: {first-line last-line text}; an error if it is not there
    proc statement {text name} {
        foreach s [statements $text] {
            set p [parse [lindex $s 2]]
            if {[llength $p] && [string equal -nocase [lindex $p 0] $name]} { return $s }
        }
        error "no subcircuit $name"
    }
}
