#!/usr/bin/env tclsh
# The test harness.  Tests are Tcl scripts in <tests>/stage<N>/, each run in its own folder
# <root>/<stage>/<name>/ with its stdout in out.txt and its stderr in err.txt.  A test exits 0 (pass),
# 1 (fail) or 2 after printing `nokit: ...` (the kit is missing: it could not run, which counts as
# failed, as does anything else but a pass).  A test's first lines
# name what it reads from the build: `# needs: WHAT ...' (gds ext lef views bench conv linkcheck, or none;
# the Makefile's NEED_* lists say which files each is).
# Two ways to run them:
# - `make test` (the Makefile's pool, one for the build, the heavy check jobs and the tests): each
#   test is a make target that runs once the build outputs it needs are made, as
#   `tclsh tests/run.tcl -one STAGE/NAME', which writes its verdict (and its wall and CPU time:
#   scripts/timed.sh) into its folder; a later stage's tests wait for `-gate STAGE' of the one
#   before (it fails unless every test there passed); then `tclsh tests/run.tcl -report' prints
#   every verdict, the failures, each test's wall and CPU time with the five largest jobs it reads
#   (build/times), the open figures and `N passed, N failed'.  A test with
#   no verdict (an output it needs was not made, or an earlier stage failed) counts as failed.
# - directly, a pool of its own (without the kit, and the harness's own test): stages in order, up
#   to -jobs tests at a time (scripts/jobs.tcl); with the kit present, only on a build that
#   finished: the stamp the Makefile writes last must exist and be newer than every source of the
#   build; otherwise every test counts as failed.
# Both end with `N passed, N failed` and exit 1 unless every test passed.
#   tclsh tests/run.tcl [-jobs N] [-only GLOB] [-root DIR] [-tests DIR] [-stamp FILE]
#   tclsh tests/run.tcl -one STAGE/NAME | -gate STAGE | -report   [-root DIR] [-tests DIR]
set repo [file dirname [file dirname [file normalize [info script]]]]
source $repo/tech/kit.tcl
source $repo/scripts/jobs.tcl
array set opt [list -jobs [exec nproc] -only * -root $repo/build/tests -tests $repo/tests -stamp $repo/build/.built \
    -one "" -gate "" -report 0 -times $repo/build/times]
set i [lsearch -exact $argv -report]
if {$i >= 0} { set argv [lreplace $argv $i $i -report 1] }   ;# a flag
array set opt $argv
foreach k {-root -tests -stamp -times} { set opt($k) [file normalize $opt($k)] }
set t0 [clock milliseconds]
set pass 0; set failed 0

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
# a test's verdict from its exit code and output: PASS, FAIL or "NOKIT (nokit: ...)" (it could not
# run for want of the kit: failed all the same)
proc verdict {dir code} {
    if {$code == 0} { return PASS }
    if {$code == 2 && [regexp -line {^nokit: .*} [slurp $dir/out.txt] line]} { return "NOKIT ($line)" }
    return FAIL
}
proc show {stage name dir code v secs} {
    puts "[format %-5s [lindex $v 0]] $stage/$name ([format %.1f $secs]s)[expr {$v ne "PASS" && $v ne "FAIL" ? " [lrange $v 1 end]" : ""}]"
    if {$v eq "FAIL"} { puts "    | exit $code"; puts [report $dir] }
    flush stdout
}
proc count {v} {
    global pass failed
    if {[lindex $v 0] eq "PASS"} { incr pass } else { incr failed }
}
proc finished {stage name dir code output secs} {
    set v [verdict $dir $code]
    count $v
    show $stage $name $dir $code $v $secs
    return {}
}
# a test's command: in its folder, without make's flags (a test that runs make in a copy of the flow
# runs it as a user would, not as a job of this pool)
proc runcmd {dir t} {
    global repo
    return [list sh -c {cd "$1" && REPO="$2" exec env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL tclsh "$3" > out.txt 2> err.txt} sh $dir $repo $t]
}
# A test's `# needs:' line (among its first comment lines): the list, or an error.
proc needs {t} {
    set f [open $t]; set head [read $f 2000]; close $f
    if {![regexp -line {^# needs:(.*)$} $head -> n] || ![llength $n]} { error "[file tail $t]: no `# needs:' line" }
    return $n
}
proc run_stage {stage tests} {
    global opt repo
    set J {}
    foreach t $tests {
        set name [file rootname [file tail $t]]
        set dir $opt(-root)/$stage/$name
        file delete -force $dir; file mkdir $dir
        lappend J [list [runcmd $dir $t] [list $stage $name $dir]]
    }
    jobs::run $J $opt(-jobs) [list apply {{d args} { finished {*}$d {*}$args }}]
}

# the end of every run: the open figures, the wall time (when known), the summary line, the exit status
proc closing {wall} {
    global repo pass failed
    puts "\n== open figures (docs/open-figures.md)\n[string trim [slurp $repo/docs/open-figures.md]]\n"
    if {$wall ne ""} { puts "wall time: $wall" }
    puts "$pass passed, $failed failed"
    exit [expr {$failed || !$pass ? 1 : 0}]
}

# --- the Makefile's pool: one test, a stage's gate, the report ----------------------------------
if {$opt(-one) ne ""} {
    lassign [split $opt(-one) /] stage name
    set t $opt(-tests)/$stage/$name.tcl
    set dir $opt(-root)/$stage/$name
    file delete -force $dir; file mkdir $dir
    set code [catch {exec $repo/scripts/timed.sh $dir/time {*}[runcmd $dir $t]}]
    if {$code} { set code [lindex $::errorCode 2] }
    lassign [slurp $dir/time] secs
    show $stage $name $dir $code [verdict $dir $code] $secs
    set f [open $dir/verdict.part w]; puts $f $code; close $f
    file rename -force $dir/verdict.part $dir/verdict
    exit 0
}
proc tests {} {
    global opt
    set T {}
    foreach sdir [lsort -dictionary [glob -nocomplain -type d $opt(-tests)/stage*]] {
        foreach t [lsort [glob -nocomplain $sdir/$opt(-only).tcl]] { lappend T [file tail $sdir] [file rootname [file tail $t]] }
    }
    return $T
}
# a test's verdict from its folder: {code verdict wall cpu}, or {} when it has none (or one that does
# not read as an exit code, or no time: the run did not end as it should)
proc result {stage name} {
    global opt
    set dir $opt(-root)/$stage/$name
    set code [string trim [slurp $dir/verdict]]
    lassign [slurp $dir/time] wall cpu
    if {![string is integer -strict $code] || ![string is double -strict $wall] || ![string is double -strict $cpu]} { return {} }
    return [list $code [verdict $dir $code] $wall $cpu]
}
if {$opt(-gate) ne ""} {
    foreach {stage name} [tests] {
        if {$stage ne $opt(-gate)} continue
        set r [result $stage $name]
        if {![llength $r] || [lindex $r 1 0] ne "PASS"} { puts "$stage did not pass ($name)"; exit 1 }
    }
    exit 0
}
if {$opt(-report)} {
    # the jobs a need stands for (build/times/<kind>/...): what a test reads was made by these
    set kinds {gds {gds} ext {ext} lef {lef} views {char liberty verilog} bench {bench} conv {conv} linkcheck {linkcheck}}
    set jobs {}
    foreach f [glob -nocomplain -directory $opt(-times) -type f */* */*/*] {
        lassign [slurp $f] wall cpu
        set rel [string range $f [string length $opt(-times)/] end]
        dict set jobs $rel [list $wall $cpu]
    }
    set rows {}
    foreach {stage name} [tests] {
        set r [result $stage $name]
        set t $opt(-tests)/$stage/$name.tcl
        if {![llength $r]} {
            incr failed
            puts "NOT RUN $stage/$name: no verdict (a build output it needs, or an earlier stage, failed, or its run did not end: see above)"
            continue
        }
        lassign $r code v wall cpu
        count $v
        if {[lindex $v 0] ne "PASS"} { show $stage $name $opt(-root)/$stage/$name $code $v $wall }
        set mine {}
        if {![catch {needs $t} need]} {
            foreach n $need { if {[dict exists $kinds $n]} { foreach k [dict get $kinds $n] {
                dict for {j c} $jobs { if {[string match $k/* $j]} { lappend mine $j [lindex $c 1] } }
            }}}
        }
        set top [lrange [lsort -real -decreasing -stride 2 -index 1 $mine] 0 9]
        lappend rows [list $stage/$name [lindex $v 0] $wall $cpu [join [lmap {j c} $top {format "%s %.0f" $j $c}] ", "]]
    }
    puts "\n== each test's wall and CPU seconds (the CPU of its own processes), and the five largest jobs (CPU s) that made what it reads"
    foreach r [lsort -real -decreasing -index 3 $rows] {
        lassign $r n v w c top
        puts [format "%-36s %-4s %7.1f %8.1f   %s" $n $v $w $c $top]
    }
    set sum 0; foreach {j c} $jobs { set sum [expr {$sum + [lindex $c 1]}] }
    set tsum 0; foreach r $rows { set tsum [expr {$tsum + [lindex $r 3]}] }
    puts [format "CPU seconds: build and check jobs %.0f, tests %.0f" $sum $tsum]
    closing [expr {[info exists env(CI_START)] ? "build and tests [expr {[clock seconds] - $env(CI_START)}] s ([exec nproc] cores)" : ""}]
}

# --- directly: a pool of its own ------------------------------------------------------------------
# a build that did not finish, or sources changed since it did, leaves nothing to test
set stale ""
if {[kit::root] ne "" && [file exists [kit::path magicrc]]} {
    if {![file exists $opt(-stamp)]} {
        set stale "the build did not finish ($opt(-stamp) missing)"
    } else {
        set built [file mtime $opt(-stamp)]
        foreach f [concat [glob -nocomplain $repo/cells/*/* $repo/scripts/* $repo/scripts/*/* $repo/tech/*] [list $repo/Makefile]] {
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
set wall "tests [format %.0f [expr {([clock milliseconds] - $t0) / 1000.0}]] s"
if {[info exists env(CI_START)]} { append wall ", build and tests [expr {[clock seconds] - $env(CI_START)}] s" }
closing "$wall on $opt(-jobs) jobs ([exec nproc] cores)"
