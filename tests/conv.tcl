# The characterizer's convergence runs (tests/stage1/char_converged.tcl judges them): one cell at one
# corner, every arc at the four corners of its table (fastest and slowest input slew, smallest and
# largest load), and the static currents, by the characterizer's own jobs (scripts/characterize.tcl)
# with every time step halved (-stepscale 0.5).  The corners are where the step rules bind: the
# fastest output edge (its time deck's step), the longest window (the energy deck's step) and the
# slowest ramp (its vertices); docs/reports/cost.md shows on the full tables that they bound the rest.
# Writes the finished jobs' results (a Tcl dict: key -> figures) to OUT, one job at a time (the
# Makefile's pool runs this beside the other jobs).
#   tclsh tests/conv.tcl CELL CORNER DIR OUT
set conv_repo [file dirname [file dirname [file normalize [info script]]]]
source $conv_repo/scripts/characterize.tcl
namespace eval conv {
    # the table-corner indices of a grid axis
    proc ends {axis} { return [list 0 [expr {[llength $axis] - 1}]] }
    # the characterizer's jobs of a cell at a corner, at the table's corners, and its leakage run
    proc jobs {cell corner dir} {
        lassign [char::grid $cell] S L
        set J {}
        foreach j [char::jobs $cell $corner $dir] {
            set k [dict get $j key]
            if {[dict get $j kind] eq "leak" || ([lindex $k 4] in [ends $S] && [lindex $k 5] in [ends $L])} { lappend J $j }
        }
        return $J
    }
}
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv cell corner dir out
    kit::require mosmodels spiceinit
    set char::stepscale 0.5
    set done [char::schedule [conv::jobs $cell $corner [file normalize $dir]] 1]
    puts "$cell at $corner: $char::runs ngspice runs at the halved step"
    set f [open $out.part w]; puts $f $done; close $f
    file rename -force $out.part $out
}
