# needs: none
# The harness itself (tests/run.tcl), on a suite of made-up tests in this folder: it counts pass and
# fail right (a test that could not run for want of the kit, `nokit', counts as failed, and the run
# exits 1), runs a later stage only after the earlier ones passed, shows a failing
# test's real error (the head of a Tcl error whose traceback is longer than the lines shown), and
# with the kit present passes nothing on a build that did not finish (no stamp, or a stale one).
# The same in the Makefile's pool (-one, -gate, -report): the same counts; a test whose verdict or
# time is missing or garbled counts as failed; the Makefile refuses a test without a `# needs:' line
# or with a need it does not know.
source $env(REPO)/tests/lib.tcl
kit::require magicrc
proc spit {f t} { file mkdir [file dirname $f]; set h [open $f w]; puts -nonewline $h $t; close $h }
set head {source $env(REPO)/tests/lib.tcl}
spit suite/stage1/good.tcl "$head\ncheck {1 == 1} never\nfinish\n"
spit suite/stage1/bad.tcl "$head\ncheck {1 == 2} {one is not two}\nfinish\n"
spit suite/stage1/deep.tcl "$head\nproc down {n} { if {\$n} { down \[expr {\$n - 1}\] } else { error {the real cause: 42} } }\ndown 30\n"
spit suite/stage1/nokit.tcl "puts {nokit: missing everything}\nexit 2\n"
spit suite/stage2/later.tcl "exit 0\n"
proc harness {stamp} {
    global repo
    catch {exec tclsh $repo/tests/run.tcl -jobs 3 -tests suite -root runs -stamp $stamp 2>@1} out
    return $out
}
spit stamp ""
set out [harness [file normalize stamp]]
puts $out
check {[regexp -line {^1 passed, 4 failed$} $out]} "counts: expected 1 passed, 4 failed (bad, deep, nokit, and stage2's one not run)"
check {[regexp -line {^PASS\s+stage1/good } $out] && [regexp -line {^FAIL\s+stage1/bad } $out] && [regexp -line {^NOKIT\s+stage1/nokit .*nokit: missing everything} $out]} "verdicts of good, bad, nokit"
check {[regexp -line {^NOT RUN stage2 \(1 tests\): an earlier stage failed$} $out]} "stage2 ran after stage1 failed"
check {[regexp -line {^\s+\| FAIL: one is not two$} $out]} "the failed check's message is not shown"
check {[regexp -line {^\s+\| the real cause: 42$} $out]} "the Tcl error's message is not shown"

# no stamp: the build did not finish; a stamp older than a source: the build is stale
foreach {tag stamp why} [list missing [file normalize nostamp] "did not finish" stale [file normalize old] "changed after the build"] {
    if {$tag eq "stale"} { spit old ""; file mtime old [expr {[file mtime $repo/Makefile] - 10}] }
    set out [harness $stamp]
    check {[regexp -line {^0 passed, 5 failed$} $out] && [regexp -line "^NOT RUN stage1 \\(4 tests\\): .*$why" $out]} "$tag stamp: tests ran or passed:\n$out"
    puts "$tag stamp: [lindex [split [string trim $out] \n] 0] / [lindex [split [string trim $out] \n] end]"
}

# --- the Makefile's pool: each test by -one, the stage's gate, the report ---------------------------
proc pool {args} {
    global repo
    set rc [catch {exec tclsh $repo/tests/run.tcl -tests suite -root pool -times pool_times {*}$args 2>@1} out]
    return [list $rc $out]
}
foreach t {good bad deep nokit} { pool -one stage1/$t }
lassign [pool -gate stage1] rc out
check {$rc != 0} "-gate stage1 passed with a failed test"
lassign [pool -report] rc out
puts $out
check {$rc != 0 && [regexp -line {^1 passed, 4 failed$} $out]} "-report: expected 1 passed, 4 failed (bad, deep, nokit, stage2's one not run), exit 1"
check {[regexp -line {^NOKIT\s+stage1/nokit .*nokit: missing everything} $out]} "-report: the nokit test not shown as such"
check {[regexp -line {^NOT RUN stage2/later: } $out]} "-report: stage2's test not reported NOT RUN"
check {[regexp -line {^\s+\| the real cause: 42$} $out]} "-report: the Tcl error's message is not shown"
# good's verdict garbled, then its time file missing: it counts as failed
foreach {tag f text} {verdict verdict x time time {}} {
    set keep [open pool/stage1/good/$f]; set was [read $keep]; close $keep
    if {$text eq ""} { file delete pool/stage1/good/$f } else { spit pool/stage1/good/$f $text }
    lassign [pool -report] rc out
    check {$rc != 0 && [regexp -line {^0 passed, 5 failed$} $out] && [regexp -line {^NOT RUN stage1/good: } $out]} "-report with good's $tag garbled or missing: not counted failed"
    spit pool/stage1/good/$f $was
}
# a stage whose tests all passed opens the next; one whose test could not run (nokit) does not
foreach t {good} { file mkdir suite2/stage1; file copy -force suite/stage1/$t.tcl suite2/stage1/; pool -one stage1/$t -tests suite2 -root pool2 }
lassign [pool -gate stage1 -tests suite2 -root pool2] rc out
check {$rc == 0} "-gate stage1 failed on a stage that passed: $out"
foreach t {good nokit} { file mkdir suite3/stage1; file copy -force suite/stage1/$t.tcl suite3/stage1/; pool -one stage1/$t -tests suite3 -root pool3 }
lassign [pool -gate stage1 -tests suite3 -root pool3] rc out
check {$rc != 0} "-gate stage1 passed a stage whose test could not run (nokit)"
# nothing run is no pass: an empty suite ends `0 passed, 0 failed' with exit 1
file mkdir empty/stage1
set rc [catch {exec tclsh $repo/tests/run.tcl -jobs 1 -tests empty -root runs_empty -stamp [file normalize stamp] 2>@1} out]
check {$rc != 0 && [regexp -line {^0 passed, 0 failed$} $out]} "an empty suite: exit [expr {$rc ? 1 : 0}], `[lindex [split [string trim $out] \n] end]'"

# the Makefile: a test without a `# needs:' line, or with an unknown need, stops make naming it
foreach {tag line want} {none "# needs: none" ok missing "" "no `# needs:' line" bogus "# needs: gds bogus" "unknown need `bogus'"} {
    file delete -force mk_$tag; file mkdir mk_$tag/tests/stage1 mk_$tag/scripts
    file copy $repo/Makefile mk_$tag/
    file copy $repo/scripts/kit.tcl mk_$tag/scripts/
    file copy $repo/tech mk_$tag/
    spit mk_$tag/tests/stage1/t.tcl "$line\nexit 0\n"
    set rc [catch {exec make -C mk_$tag -n check 2>@1} out]
    puts "make -n check, a test with [expr {$line eq "" ? "no needs line" : "`$line'"}]: exit $rc"
    if {$want eq "ok"} { check {!$rc} "make refused a test with `$line': $out" } else {
        check {$rc && [string match "*tests/stage1/t.tcl: $want*" $out]} "make took a test with $tag needs: $out"
    }
}
finish
