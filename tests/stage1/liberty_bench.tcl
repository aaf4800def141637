# needs: bench
# The committed Liberty files against the bench's own simulation (tests/bench.tcl): every logic cell at
# every corner of tech/kit.tcl, its extracted netlist simulated, every entry compared: function and
# leakage per input state, timing_sense, cell_rise/fall, transitions and internal energy at points on
# and off the table grid (and rise+fall energy against the supply's energy per cycle), and the input
# pin capacitance by the kit's definition.  Prints every comparison; fails on any disagreement, and
# when nothing was compared.
# The measurements are the Makefile's jobs, one a cell and corner (build/bench/<corner>/<cell>.M,
# `tclsh tests/bench.tcl`); liberty_bench_damage reads the same ones.
source $env(REPO)/tests/lib.tcl
kit::require mosmodels spiceinit
source $repo/tests/bench.tcl
set cells [logic_cells]
check {[llength $cells] > 0} "no logic cells found"
set n 0
set summary {}
foreach cell $cells {
    foreach corner [dict keys $kit::corners] {
        set lib $repo/lib/vireo_link_$corner.lib
        if {![file exists $lib]} { fail "lib/vireo_link_$corner.lib not committed"; continue }
        set f [open [built bench/$corner/$cell.M]]; set M [read $f]; close $f
        set F [bench::check $lib $cell $corner $M]
        puts "== $cell at $corner: $bench::compared comparisons, [llength $F] disagree"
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
