#!/usr/bin/env tclsh
# The test harness.  Tests are Tcl scripts in tests/stage<N>/, run in stage order (a stage runs
# only once every earlier stage passed), up to -jobs at a time, each in its own folder
# build/tests/<stage>/<name>/.  A test exits 0 (pass), 1 (fail) or 2 after printing
# `nokit: ...` (the kit is missing: skipped).  Ends with `N passed, N failed, N skipped`.
#   tclsh tests/run.tcl [-jobs N] [-only GLOB] [-root DIR]
set repo [file dirname [file dirname [file normalize [info script]]]]
array set opt [list -jobs [exec nproc] -only * -root $repo/build/tests]
array set opt $argv
set t0 [clock milliseconds]
set pass 0; set failed 0; set skip 0; set blocked 0

proc run_stage {stage tests} {
    global opt repo pass failed skip
    set queue $tests
    set running {}
    while {[llength $queue] || [dict size $running]} {
        while {[llength $queue] && [dict size $running] < $opt(-jobs)} {
            set queue [lassign $queue t]
            set name [file rootname [file tail $t]]
            set dir $opt(-root)/$stage/$name
            file delete -force $dir; file mkdir $dir
            set pid [exec sh -c {cd "$1" && REPO="$2" tclsh "$3" > out.txt 2>&1; echo $? > rc} sh $dir $repo $t &]
            dict set running $name [list $dir [clock milliseconds]]
        }
        after 200
        dict for {name v} $running {
            lassign $v dir start
            if {![file exists $dir/rc]} continue
            set f [open $dir/rc]; set rc [string trim [read $f]]; close $f
            set f [open $dir/out.txt]; set out [read $f]; close $f
            set s [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]]
            if {$rc eq "0"} { set v PASS; incr pass } elseif {$rc eq "2" && [regexp -line {^nokit: .*} $out line]} {
                set v "SKIP ($line)"; incr skip
            } else { set v FAIL; incr failed }
            puts "[format %-5s [lindex $v 0]] $stage/$name (${s}s)[expr {$v ne "PASS" && $v ne "FAIL" ? " [lrange $v 1 end]" : ""}]"
            if {$v eq "FAIL"} { puts [join [lmap l [lrange [split [string trimright $out] \n] end-14 end] {set l "    | $l"}] \n] }
            flush stdout
            dict unset running $name
        }
    }
}

foreach sdir [lsort -dictionary [glob -nocomplain -type d $repo/tests/stage*]] {
    set stage [file tail $sdir]
    set tests [lsort [glob -nocomplain $sdir/$opt(-only).tcl]]
    if {![llength $tests]} continue
    if {$failed} {
        # a later stage runs only once the earlier ones pass: its tests count as failed
        puts "NOT RUN $stage ([llength $tests] tests): an earlier stage failed"
        incr failed [llength $tests]
        continue
    }
    puts "== $stage"
    run_stage $stage $tests
}
set f [open $repo/docs/open-figures.md]; set open [read $f]; close $f
puts "\n== open figures (docs/open-figures.md)\n[string trim $open]\n"
set wall "tests [format %.0f [expr {([clock milliseconds] - $t0) / 1000.0}]] s"
if {[info exists env(CI_START)]} { append wall ", build and tests [expr {[clock seconds] - $env(CI_START)}] s" }
puts "wall time: $wall on $opt(-jobs) jobs ([exec nproc] cores)"
puts "$pass passed, $failed failed, $skip skipped"
exit [expr {$failed ? 1 : 0}]
