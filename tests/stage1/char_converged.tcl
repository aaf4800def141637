# needs: views conv
# The characterizer's time step is converged: every logic cell at every corner, every arc at the
# points tests/conv.tcl names (each table's four corners and its worst point of a whole halved-step
# run: docs/reports/convergence.md), by the characterizer's own jobs with every step halved (one job
# a cell and corner in the Makefile's pool), set against the build's characterization
# (build/char/<corner>/<cell>.tcl): each delay, transition and internal energy of both edges, each
# input's charge-based capacitance at those points, a line input's capacitance and every state's
# static currents move by no more than 0.5 % (a current-mode cell's energies: or 0.1 fJ, a driver's
# cross zero as the load grows).
# The comparison at its limits: one figure of each kind moved to 1.1 and 0.9 tolerances, either way,
# at one point alone, must fail there alone / pass.
source $env(REPO)/tests/lib.tcl
kit::require mosmodels spiceinit
source $repo/tests/conv.tcl
namespace eval cc {
    variable rel 0.005
    variable efloor 0.0001   ;# pJ: a current-mode cell's energies
    # the build's characterization of a cell at a corner (a dict file with comment lines)
    proc built_char {cell corner} {
        set f [open [::built char/$corner/$cell.tcl]]
        set d [join [lsearch -all -inline -not -regexp [split [read $f] \n] {^#}] \n]
        close $f
        return $d
    }
    # figures of one cell at one corner: key -> {value floor}; from the build's table (B) or from the
    # halved-step runs (D, tests/conv.tcl's results)
    proc table {cell corner B} {
        variable efloor
        set F {}
        lassign [char::grid $cell] S L
        set cm [expr {[llength [char::cms $cell]] > 0}]
        foreach a [dict get $B arcs] {
            set an [dict get $a from]->[dict get $a to]
            foreach p [conv::points $cell $corner] {
                lassign $p i k
                foreach t {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
                    set fl [expr {$cm && [string match *_power $t] ? $efloor : 0}]
                    dict set F "$an $t s$i l$k" [list [lindex [dict get $a $t] $i $k] $fl]
                }
            }
        }
        dict for {p pc} [dict get $B pins] {
            if {[dict exists $pc line]} { dict set F "$p line capacitance" [list [dict get $pc rise_cap] 0]; continue }
            foreach e {rise fall} { foreach pt [conv::points $cell $corner] {
                lassign $pt i k
                dict set F "$p ${e}_capacitance s$i l$k" [list [lindex [dict get $pc ${e}_table] $i $k] 0]
            }}
        }
        foreach {w v} [dict get $B leakage] { dict set F "leakage when $w" [list $v 0] }
        return $F
    }
    proc halved {cell corner D} {
        variable efloor
        lassign [dict get $kit::corners $corner] - vdd
        set fn [char::func $cell]
        lassign [char::grid $cell] S L
        set cm [char::cms $cell]
        set m [dict get $D [list $cell $corner leak]]
        set states [char::states $fn]
        set F {}
        foreach arc [char::arcs $fn] {
            set from [dict get $arc from]; set to [dict get $arc to]
            foreach p [conv::points $cell $corner] {
                lassign $p i k
                set r [char::pointdone $D [list $cell $corner $from $to $i $k]]
                foreach e {r f} {
                    set x [dict get $r $e]; set oe [dict get $x out]
                    # the static currents of the state the edge ends in
                    set fin [dict merge [dict get $arc side] [list $from [expr {$e eq "r"}]]]
                    set n [lsearch -exact $states [dict merge [lindex $states 0] $fin]]
                    set en [char::energy $x $vdd [list [expr {-[dict get $m i(vdd$n)]}] [dict get $m i(vss$n)]]]
                    set fl [expr {[llength $cm] ? $efloor : 0}]
                    dict set F "$from->$to cell_$oe s$i l$k" [list [dict get $x delay] 0]
                    dict set F "$from->$to ${oe}_transition s$i l$k" [list [dict get $x trans] 0]
                    dict set F "$from->$to ${oe}_power s$i l$k" [list $en $fl]
                    # (a line input's capacitance is its small-signal one, below)
                    if {[llength $cm] && [dict get $cm line] eq $from} continue
                    set ie [expr {$e eq "r" ? "rise" : "fall"}]
                    dict set F "$from ${ie}_capacitance s$i l$k" [list [expr {abs([dict get $x qcap]) / ($vdd / 2.0) * 1e12}] 0]
                }
            }
        }
        if {[llength $cm] && [dict get $cm role] eq "receiver"} {
            dict set F "[dict get $cm line] line capacitance" [list [expr {-[dict get $m imag(i(vc))] / (2 * acos(-1) * $char::capfreq) * 1e12}] 0]
        }
        foreach st $states n [lsearch -all $states *] {
            dict set F "leakage when [char::when $st]" [list [expr {$vdd * -[dict get $m i(vdd$n)] * 1e12}] 0]
        }
        return $F
    }
    # build against halved: failures (key: build .. halved ..), and the count compared in `n'
    proc compare {B H} {
        variable rel; variable n 0
        set bad {}
        dict for {key h} $H {
            lassign $h v fl
            if {![dict exists $B $key]} { lappend bad "$key: not in the build's characterization"; continue }
            set b [lindex [dict get $B $key] 0]
            incr n
            if {[catch {expr {$b * 1.0 + $v * 1.0}}]} { lappend bad "$key: not a number (build `$b', halved `$v')"; continue }
            if {abs($b - $v) > $rel * abs($v) + $fl} {
                lappend bad [format "%s: build %.6g, halved step %.6g (%+.3f %%)" $key $b $v [expr {$v != 0 ? 100.0 * ($b - $v) / abs($v) : 0}]]
            }
        }
        dict for {key b} $B { if {![dict exists $H $key]} { lappend bad "$key: not in the halved-step runs" } }
        return $bad
    }
}

set total 0
set first {}
foreach cell [logic_cells] {
    foreach corner [dict keys $kit::corners] {
        set f [open [built conv/$corner/$cell.tcl]]; set D [read $f]; close $f
        set B [cc::table $cell $corner [cc::built_char $cell $corner]]
        set H [cc::halved $cell $corner $D]
        set bad [cc::compare $B $H]
        incr total $cc::n
        foreach x $bad { fail "$cell $corner: $x" }
        puts "$cell $corner char_converged: [expr {[llength $bad] ? "FAIL ([llength $bad] of $cc::n moved)" : "PASS ($cc::n figures)"}]"
        # the limit cases below: the first cell and the first current-mode cell (its energies' floor)
        if {![llength $first] || ([llength [char::cms $cell]] && [llength $first] == 1)} { lappend first [list $cell $corner $B $H] }
    }
}
puts "$total figures compared at the halved step"
check {$total > 0} "nothing compared"

# the comparison at its limits, on the first cell and on the first current-mode cell (at their first
# corner): one figure of each kind moved alone
check {[llength $first] == 2} "no current-mode cell to bracket the energies' floor on"
foreach x $first {
lassign $x cell corner B H
check {![llength [cc::compare $B $H]]} "$cell: the reference for the limit cases fails already"
set kinds {}
dict for {key h} $H {
    set kind [lindex [split $key] 1]
    if {[regexp {^(cell_|.*_transition|.*_power|.*_capacitance|capacitance|when)} $kind] && ![dict exists $kinds $kind]} { dict set kinds $kind $key }
}
check {[dict size $kinds] >= 6} "$cell: too few kinds of figure to bracket: [dict keys $kinds]"
dict for {kind key} $kinds {
    lassign [dict get $H $key] v fl
    set tl [expr {$cc::rel * abs($v) + $fl}]
    foreach k {1.1 -1.1 0.9 -0.9} {
        set B2 [dict replace $B $key [list [expr {$v + $k * $tl}] $fl]]
        set bad [cc::compare $B2 $H]
        set want [expr {abs($k) > 1}]
        set got [expr {[llength $bad] == 1 && [string match "$key:*" [lindex $bad 0]]}]
        puts [format "%-9s %-40s %+4.1f tolerances: %s" $cell $key $k [expr {[llength $bad] ? "fails ([join $bad {; }])" : "passes"}]]
        if {$want} { check {$got} "$cell $key moved $k tolerances: not caught there alone ($bad)" } else { check {![llength $bad]} "$cell $key moved $k tolerances: caught ($bad)" }
    }
}
}
# a cell without listed points is refused (its points come from a whole halved-step run)
set c0 [lindex [logic_cells] 0]
set keep $conv::listed
set conv::listed [dict remove $conv::listed $c0]
check {[catch {conv::points $c0 [lindex [dict keys $kit::corners] 0]} msg] && [string match "*no points for $c0*" $msg]} "a cell without listed convergence points was taken"
set conv::listed $keep
# garbled: a figure missing from the halved runs, a number unreadable
set k0 [lindex [dict keys $H] 0]
check {[llength [cc::compare $B [dict remove $H $k0]]] == 1} "a figure missing from the halved-step runs passed"
foreach x {nan x0.5 {}} { check {[llength [cc::compare [dict replace $B $k0 [list $x 0]] $H]] == 1} "an unreadable build figure `$x' passed" }
finish
