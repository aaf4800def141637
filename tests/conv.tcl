# The characterizer's convergence runs (tests/stage1/char_converged.tcl judges them): one cell at one
# corner, every arc at the points of its table that conv::points names, and the static currents, by
# the characterizer's own jobs (scripts/characterize.tcl) with every time step halved (-stepscale
# 0.5).  The points: the table's four corners, where the step rules bind (the fastest output edge,
# the longest window, the slowest ramp), and each table's worst point of a whole halved-step run
# (tests/cases/conv_points.tcl; docs/reports/convergence.md: on that run the corners alone did not
# bound the rest); with each of those the first point of its slew row, whose output edge (the
# row's fastest) sets the row's time-deck step, as in the characterization.
# Writes the finished jobs' results (a Tcl dict: key -> figures) to OUT, one job at a time (the
# Makefile's pool runs this beside the other jobs).
#   tclsh tests/conv.tcl CELL CORNER DIR OUT
set conv_repo [file dirname [file dirname [file normalize [info script]]]]
source $conv_repo/scripts/characterize.tcl
namespace eval conv {
    variable listed [regsub -all -line {^\s*#.*$} [apply {{f} { set h [open $f]; set t [read $h]; close $h; return $t }} $conv_repo/tests/cases/conv_points.tcl] ""]
    # the points {slew-index load-index} of a cell's tables at a corner
    proc points {cell corner} {
        variable listed
        lassign [char::grid $cell] S L
        set es [expr {[llength $S] - 1}]; set el [expr {[llength $L] - 1}]
        if {![dict exists $listed $cell $corner]} {
            error "tests/cases/conv_points.tcl: no points for $cell at $corner (a whole halved-step run finds them: docs/reports/convergence.md)"
        }
        set P [list {0 0} [list 0 $el] [list $es 0] [list $es $el]]
        foreach p [dict get $listed $cell $corner] {
            lassign $p i k
            if {$i < 0 || $i > $es || $k < 0 || $k > $el} { error "tests/cases/conv_points.tcl: $cell $corner point $p is off the $cell grid" }
            lappend P $p [list $i 0]
        }
        return [lsort -unique $P]
    }
    # the characterizer's jobs of a cell at a corner, at those points, and its leakage run
    proc jobs {cell corner dir} {
        set P [points $cell $corner]
        set J {}
        foreach j [char::jobs $cell $corner $dir] {
            set k [dict get $j key]
            if {[dict get $j kind] eq "leak" || [list [lindex $k 4] [lindex $k 5]] in $P} { lappend J $j }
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
