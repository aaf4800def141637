#!/usr/bin/env tclsh
# Characterization: ngspice on each logic cell's EXTRACTED netlist (build/ext/<c>/<c>.pex.spice, the
# cell between two taps) at every corner of tech/kit.tcl, over the slew x load grid of kit::char.
# Writes <out>/<corner>/<cell>.tcl, a Tcl dict (Liberty units: ns, pF, pJ, pW; see char::assemble).
#   tclsh scripts/characterize.tcl [-jobs N] [-out DIR] [-cells {c ...}] [-corners {k ...}] [-stepscale 1.0]
# (the Makefile runs one cell at one corner a job, -jobs 1: one pool, make's, for the whole flow)
# Two decks per table point (arc x input slew x load), first one for energy, then one for timing
# (deck): each holds two copies of the cell, one per input edge, with their own input and supply
# sources.  A slew row's decks of one kind, which differ only in the load and the window, run in one
# ngspice process (rowdeck, schedule); a point that fails there is rerun alone.
# Current-mode cells (a cells/<c>/<c>.cms.tcl) follow docs/cms-liberty.md: a line pin's delay point is
# the receiver's Vm, its slew is 20-80 % of the line swing S about Vm; a driver's load is the line's C
# with its receiver across it.
# Sourced by tests (char::* procs) without running the flow: the main part runs only as a script.
set top [file dirname [file dirname [file normalize [info script]]]]
source $top/tech/kit.tcl
source $top/scripts/jobs.tcl
source $top/scripts/spice.tcl
source $top/link/wire.tcl

namespace eval char {
    variable top $::top
    variable tries 6       ;# runs of a deck at most (retry: a longer window, a finer step)
    variable settle 0.002  ;# settled: output within this fraction of VDD of its rail at the window's end
    variable stepscale 1.0 ;# scales the largest time step (first, timed, result); the convergence test halves it
}
# the parts, one file each: the cell, deck text, the ngspice runner, measurements, the schedule, assembly
foreach part {cell deck ngspice measure schedule assemble} { source $top/scripts/char/$part.tcl }
unset part

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    array set opt [list -jobs 4 -out $top/build/char -cells {} -corners [dict keys $kit::corners] -stepscale 1.0]
    array set opt $argv
    set char::stepscale $opt(-stepscale)
    kit::require mosmodels spiceinit
    set out [file normalize $opt(-out)]
    set t0 [clock milliseconds]
    # cells with logic: those whose function module has outputs (the tap has none)
    set cells $opt(-cells)
    if {![llength $cells]} {
        foreach d [lsort [glob -type d $top/cells/*]] {
            set c [file tail $d]
            if {[llength [dict get [char::func $c] outputs]]} { lappend cells $c }
        }
    }
    set J {}
    foreach corner $opt(-corners) {
        if {![dict exists $kit::corners $corner]} { error "unknown corner $corner (tech/kit.tcl)" }
        foreach c $cells { lappend J {*}[char::jobs $c $corner $out] }
    }
    # the small-slew rows take the most steps: start them first so the jobs end together
    set J [lsort -integer -index 1 [lmap j $J {list $j [expr {[dict get $j kind] eq "leak" ? 99 : [lindex [dict get $j key] 4]}]}]]
    set J [lmap j $J {lindex $j 0}]
    set done [char::schedule $J $opt(-jobs)]
    foreach corner $opt(-corners) {
        file mkdir $out/$corner
        foreach c $cells {
            set d [char::assemble $c $corner $done]
            set f [open $out/$corner/$c.tcl.part w]
            puts $f "# $c at $corner: characterized by scripts/characterize.tcl from build/ext/$c/$c.pex.spice"
            dict for {k v} $d { puts $f [list $k $v] }
            close $f
            file rename -force $out/$corner/$c.tcl.part $out/$corner/$c.tcl
        }
    }
    puts "characterized [llength $cells] cell(s) x [llength $opt(-corners)] corner(s), $char::runs ngspice runs on $opt(-jobs) jobs in [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]] s"
}
