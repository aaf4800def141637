#!/usr/bin/env tclsh
# The kit's KLayout DRC (maximal rule set, no density) on one GDS; prints violations by rule.
# usage: tclsh scripts/drc.tcl GDS TOPCELL RUNDIR [CONTEXT ...]
#   exit 0 clean, 1 violations, no report or unread items, 2 nokit
# With CONTEXT names, TOPCELL holds those cells (tests/cases/place.py NAME=SPEC ...), far enough
# apart that no rule sees two: one kit run checks them all (the run's cost is nearly all fixed),
# and scripts/drc_contexts.py splits the report, `DRC <context>: clean' or its violations by rule.
set top [file dirname [file dirname [file normalize [info script]]]]
source $top/tech/kit.tcl
kit::require drc
set contexts [lassign $argv gds cell rundir]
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
if {[llength $contexts]} {
    set rc [catch {exec $py $top/scripts/drc_contexts.py $gds $cell [lindex $dbs 0] {*}$contexts 2>@1} out]
    regsub {\nchild process exited abnormally$} $out {} out
    if {$out ne ""} { puts $out }
    # a context without a verdict line was not judged, whatever the exit status says
    foreach c $contexts {
        set seen 0
        foreach l [split $out \n] { if {[string first "DRC $c: " $l] == 0} { set seen 1 } }
        if {!$seen} { puts "DRC contexts: no verdict for $c"; set rc 1 }
    }
    exit [expr {$rc ? 1 : 0}]
}
set f [open [lindex $dbs 0]]; set db [read $f]; close $f
# an empty or cut-short report holds no items, and would pass as clean
if {![regexp {(<items\s*/>|</items>)\s*</report-database>\s*$} $db]} { puts "DRC report: empty or cut short ([lindex $dbs 0])"; exit 1 }
# each violation is an <item> naming its <category>
set n 0
foreach {- cat} [regexp -all -inline {<item>\s*<tags\s*/?>(?:[^<]*</tags>)?\s*<category>'?([^<']*)'?</category>} $db] {
    dict incr count $cat; incr n
}
set items [regexp -all {<item>} $db]
if {$items != $n} { puts "DRC report: $items items, $n parsed"; exit 1 }
if {$n} { dict for {c k} $count { puts "DRC $cell: $c x$k" }; exit 1 }
puts "DRC $cell: clean"
