#!/usr/bin/env tclsh
# The kit's KLayout DRC (maximal rule set, no density) on one GDS; prints violations by rule.
# usage: tclsh scripts/drc.tcl GDS TOPCELL RUNDIR    exit 0 clean, 1 violations or no report, 2 nokit
set top [file dirname [file dirname [file normalize [info script]]]]
source $top/tech/kit.tcl
kit::require drc
lassign $argv gds cell rundir
file delete -force $rundir
file mkdir $rundir
set py [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set mp [expr {[info exists env(DRC_MP)] ? "--mp=$env(DRC_MP)" : "--mp=1"}]
# --density_thr sets the deck's `threads' (default: every CPU of the machine, whatever the affinity).
# One thread: the harness already runs one test per core, and with 8 threads on a 2-core machine the
# maximal deck once died of a KLayout race (signal 11 in a compound operation: no report).
catch {exec $py [kit::path drc] --path=$gds --topcell=$cell --no_density $mp --density_thr=1 --run_dir=$rundir >& $rundir/drc.log}
set dbs [glob -nocomplain $rundir/*_full.lyrdb]
if {[llength $dbs] != 1} { puts "DRC gave no report (see $rundir/drc.log)"; exit 1 }
set f [open [lindex $dbs 0]]; set db [read $f]; close $f
# each violation is an <item> naming its <category>
set n 0
foreach {- cat} [regexp -all -inline {<item>\s*<tags\s*/?>(?:[^<]*</tags>)?\s*<category>'?([^<']*)'?</category>} $db] {
    dict incr count $cat; incr n
}
set items [regexp -all {<item>} $db]
if {$items != $n} { puts "DRC report: $items items, $n parsed"; exit 1 }
if {$n} { dict for {c k} $count { puts "DRC $cell: $c x$k" }; exit 1 }
puts "DRC $cell: clean"
