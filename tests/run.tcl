#!/usr/bin/env tclsh
# The test harness.  Tests are Tcl scripts in <tests>/stage<N>/, run in stage order (a stage runs
# only once every earlier stage passed), up to -jobs at a time (scripts/jobs.tcl), each in its own
# folder <root>/<stage>/<name>/ with its stdout in out.txt and its stderr in err.txt.  A test exits
# 0 (pass), 1 (fail) or 2 after printing `nokit: ...` (the kit is missing: skipped).
# With the kit present, tests run only on a build that finished: the stamp the Makefile writes last
# must exist and be newer than every source of the build; otherwise every test counts as failed.
# Ends with `N passed, N failed, N skipped`.
#   tclsh tests/run.tcl [-jobs N] [-only GLOB] [-root DIR] [-tests DIR] [-stamp FILE]
set repo [file dirname [file dirname [file normalize [info script]]]]
source $repo/tech/kit.tcl
source $repo/scripts/jobs.tcl
array set opt [list -jobs [exec nproc] -only * -root $repo/build/tests -tests $repo/tests -stamp $repo/build/.built]
array set opt $argv
foreach k {-root -tests -stamp} { set opt($k) [file normalize $opt($k)] }
set t0 [clock milliseconds]
set pass 0; set failed 0; set skip 0

proc slurp {f} { if {![file exists $f]} { return "" }; set h [open $f]; set t [read $h]; close $h; return $t }
# What a failing test shows: its FAIL lines, the head of its stderr (a Tcl error's message comes
# first there, its traceback after), and the tail of its stdout.
proc report {dir} {
    set out [split [string trimright [slurp $dir/out.txt]] \n]
    set err [split [string trimright [slurp $dir/err.txt]] \n]
    set show [lrange [lsearch -all -inline -regexp $out {^(FAIL|ERROR)}] 0 9]
    if {[llength $err] && [lindex $err 0] ne ""} { lappend show "stderr:" {*}[lrange $err 0 7] }
    lappend show "stdout, last lines:" {*}[lrange $out end-9 end]
    return [join [lmap l $show {set l "    | $l"}] \n]
}
proc finished {stage name dir code output secs} {
    global pass failed skip
    set out [slurp $dir/out.txt]
    set s [format %.1f $secs]
    if {$code == 0} { set v PASS; incr pass } elseif {$code == 2 && [regexp -line {^nokit: .*} $out line]} {
        set v "SKIP ($line)"; incr skip
    } else { set v FAIL; incr failed }
    puts "[format %-5s [lindex $v 0]] $stage/$name (${s}s)[expr {$v ne "PASS" && $v ne "FAIL" ? " [lrange $v 1 end]" : ""}]"
    if {$v eq "FAIL"} { puts "    | exit $code"; puts [report $dir] }
    flush stdout
    return {}
}
proc run_stage {stage tests} {
    global opt repo
    set J {}
    foreach t $tests {
        set name [file rootname [file tail $t]]
        set dir $opt(-root)/$stage/$name
        file delete -force $dir; file mkdir $dir
        lappend J [list [list sh -c {cd "$1" && REPO="$2" exec tclsh "$3" > out.txt 2> err.txt} sh $dir $repo $t] \
            [list $stage $name $dir]]
    }
    jobs::run $J $opt(-jobs) [list apply {{d args} { finished {*}$d {*}$args }}]
}

# a build that did not finish, or sources changed since it did, leaves nothing to test
set stale ""
if {[kit::root] ne "" && [file exists [kit::path magicrc]]} {
    if {![file exists $opt(-stamp)]} {
        set stale "the build did not finish ($opt(-stamp) missing)"
    } else {
        set built [file mtime $opt(-stamp)]
        foreach f [concat [glob -nocomplain $repo/cells/*/* $repo/scripts/* $repo/tech/*] [list $repo/Makefile]] {
            if {[file mtime $f] > $built} { set stale "$f changed after the build"; break }
        }
    }
}
foreach sdir [lsort -dictionary [glob -nocomplain -type d $opt(-tests)/stage*]] {
    set stage [file tail $sdir]
    set tests [lsort [glob -nocomplain $sdir/$opt(-only).tcl]]
    if {![llength $tests]} continue
    if {$stale ne ""} {
        puts "NOT RUN $stage ([llength $tests] tests): $stale"
        incr failed [llength $tests]
        continue
    }
    if {$failed} {
        # a later stage runs only once the earlier ones pass: its tests count as failed
        puts "NOT RUN $stage ([llength $tests] tests): an earlier stage failed"
        incr failed [llength $tests]
        continue
    }
    puts "== $stage"
    run_stage $stage $tests
}
set open [slurp $repo/docs/open-figures.md]
puts "\n== open figures (docs/open-figures.md)\n[string trim $open]\n"
set wall "tests [format %.0f [expr {([clock milliseconds] - $t0) / 1000.0}]] s"
if {[info exists env(CI_START)]} { append wall ", build and tests [expr {[clock seconds] - $env(CI_START)}] s" }
puts "wall time: $wall on $opt(-jobs) jobs ([exec nproc] cores)"
puts "$pass passed, $failed failed, $skip skipped"
exit [expr {$failed ? 1 : 0}]
