#!/usr/bin/env tclsh
# The reference wire (tech/wire.tcl) from the kit's own files: r (ohm/um) at a temperature and c
# (fF/um), each with the file and line it was read from; and the wire as a distributed RC netlist.
#   tclsh link/wire.tcl            prints r, c and their sources
# Sourced by the link bench and its tests (wire::r, wire::c, wire::from, wire::rc).
set top [file dirname [file dirname [file normalize [info script]]]]
source $top/tech/kit.tcl
source $top/tech/wire.tcl
namespace eval wire {
    # {value file line text} of source key `what' (first capture of its value pattern)
    proc read_source {what} {
        variable sources
        lassign [dict get $sources $what] rel pat vre
        set p [file join [kit::root] $rel]
        set f [open $p]; set lines [split [read $f] \n]; close $f
        set n [lsearch -regexp $lines $pat]
        if {$n < 0} { error "$rel: no line matching `$pat'" }
        set line [lindex $lines $n]
        if {$vre eq ""} { return [list {} $rel [expr {$n + 1}] $line $lines] }
        if {![regexp $vre $line -> v]} { error "$rel:[expr {$n + 1}]: no value in `$line'" }
        return [list $v $rel [expr {$n + 1}] $line]
    }
    # r in ohm/um at temp C: sheet resistance over the width, with the kit's TC1 about tnom
    proc r {{temp 25}} {
        variable width; variable tnom
        set rs [lindex [read_source rsheet] 0]
        set tc [lindex [read_source tc1] 0]
        return [expr {$rs / $width * (1 + $tc * ($temp - $tnom))}]
    }
    proc tc1 {} { return [lindex [read_source tc1] 0] }
    # c in fF/um: the pattern table's row for our width at our spacing gives, per side, the coupling
    # to the neighbour and the fringe to the substrate (pF/um); the wire has two sides
    proc c {} {
        variable width; variable space
        lassign [read_source cpat] - rel n - lines
        # n is the header's line number: the next line names the width, the rows follow
        set dist [lindex $lines $n]
        if {![regexp {width ([0-9.]+)} $dist -> pw] || abs($pw - $width) > 1e-6} { error "$rel:[expr {$n + 1}]: not for width $width: `$dist'" }
        for {set i [expr {$n + 1}]} {[lindex $lines $i] ne "END DIST"} {incr i} {
            lassign [lindex $lines $i] d cc fr
            if {abs($d - $space) < 1e-6} { return [expr {2 * ($cc + $fr) * 1000}] }
        }
        error "$rel: no row for spacing $space after line [expr {$n + 1}]"
    }
    # where each figure comes from: {name file:line text}
    proc from {} {
        set r {}
        foreach k {rsheet tc1} { lassign [read_source $k] v rel n line; lappend r $k "$rel:$n" [string trim $line] }
        lassign [read_source cpat] - rel n - lines
        variable space
        for {set i $n} {[lindex $lines $i] ne "END DIST"} {incr i} {
            if {[string match "$space *" [lindex $lines $i]]} { lappend r cpat "$rel:[expr {$i + 1}]" [lindex $lines $i] }
        }
        return $r
    }
    # a figure against LINK-SPEC.md's (tech/wire.tcl spec): within spec_tol of it
    proc agrees {value spec} {
        variable spec_tol
        return [expr {abs($value - $spec) <= $spec_tol * abs($spec)}]
    }
    # The wire as a subcircuit `name in out': length um, r and c as given (ohm/um, fF/um), pi sections
    # (each R with half its C at either end), per_mm of them a millimetre.
    proc rc {name length r c {per_mm ""}} {
        variable sections
        if {$per_mm eq ""} { set per_mm $sections }
        set n [expr {max(1, int(round($length / 1000.0 * $per_mm)))}]
        set lseg [expr {double($length) / $n}]
        set R [expr {$r * $lseg}]; set C [expr {$c * $lseg / 2.0}]
        set L [list ".subckt $name in out"]
        for {set i 0} {$i < $n} {incr i} {
            set a [expr {$i ? "n$i" : "in"}]; set b [expr {$i < $n - 1 ? "n[expr {$i + 1}]" : "out"}]
            lappend L [format "R%d %s %s %.6g" $i $a $b $R] [format "Ca%d %s 0 %.6gf" $i $a $C] [format "Cb%d %s 0 %.6gf" $i $b $C]
        }
        lappend L ".ends $name"
        return [join $L \n]
    }
}
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    kit::require mosmodels
    puts [format "r = %.4f ohm/um at 25 C, %.4f at 125 C, %.4f at -40 C (TC1 %s); c = %.4f fF/um" \
        [wire::r 25] [wire::r 125] [wire::r -40] [wire::tc1] [wire::c]]
    foreach {k at line} [wire::from] { puts "  $k: $at: $line" }
}
