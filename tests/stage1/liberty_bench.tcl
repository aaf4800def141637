# The committed Liberty files against the bench's own simulation (tests/bench.tcl): every logic cell at
# every corner of tech/kit.tcl, its extracted netlist simulated, every entry compared: function and
# leakage per input state, timing_sense, cell_rise/fall, transitions and internal energy at points on
# and off the table grid (and rise+fall energy against the supply's energy per cycle), and the input
# pin capacitance by the kit's definition.  Prints every comparison; fails on any disagreement, and
# when nothing was compared.
# The cells and corners are measured side by side, two at a time (a current-mode driver's take minutes:
# its terminated line settles for tens of ns, simulated at 1 ps), each by `tclsh tests/bench.tcl`.
source $env(REPO)/tests/lib.tcl
kit::require mosmodels spiceinit
source $repo/tests/bench.tcl
source $repo/scripts/jobs.tcl
set cells [logic_cells]
check {[llength $cells] > 0} "no logic cells found"
set J {}
foreach cell $cells {
    built ext/$cell/$cell.pex.spice
    foreach corner [dict keys $kit::corners] {
        file mkdir $corner
        lappend J [list [list tclsh $repo/tests/bench.tcl $cell $corner [pwd]/$corner/$cell [pwd]/$corner/$cell.M] [list $cell $corner]]
    }
}
proc measured {data code out secs} {
    global took
    set took($data) $secs
    if {$code} { fail "[join $data { at }]: the bench could not measure: [string range $out end-2000 end]" }
    return {}
}
jobs::run $J [expr {min(2, [exec nproc])}] measured
set n 0
set summary {}
foreach cell $cells {
    foreach corner [dict keys $kit::corners] {
        set lib $repo/lib/vireo_link_$corner.lib
        if {![file exists $lib]} { fail "lib/vireo_link_$corner.lib not committed"; continue }
        if {![file exists $corner/$cell.M]} { fail "$cell at $corner: not measured"; continue }
        set f [open $corner/$cell.M]; set M [read $f]; close $f
        set F [bench::check $lib $cell $corner $M]
        puts "== $cell at $corner: $bench::compared comparisons, [llength $F] disagree (measured in [format %.1f $took([list $cell $corner])] s)"
        foreach l $bench::lines { puts $l }
        incr n $bench::compared
        # failures are printed above as FAIL lines: record them without printing them twice
        foreach f $F { lappend errors $f }
        # per entry: how many disagree, and the worst deviation
        set by {}
        foreach f $F {
            set e [bench::entry $f]
            set d [expr {[regexp {\(([-+0-9.]+) %} $f -> p] ? $p : 0}]
            dict incr by $e
            if {![dict exists $summary "$corner $cell $e"] || abs($d) > abs([dict get $summary "$corner $cell $e"])} {
                dict set summary "$corner $cell $e" $d
            }
            dict set summary "$corner $cell $e count" [dict get $by $e]
        }
    }
}
check {$n > 0} "nothing was compared"
puts "\n$n comparisons; disagreements by entry (count, worst deviation of the table from the simulation):"
dict for {k v} $summary {
    if {[lindex $k end] eq "count"} continue
    puts [format "  %-50s %3d  %+.1f %%" $k [dict get $summary "$k count"] $v]
}
finish
