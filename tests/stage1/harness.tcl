# The harness itself (tests/run.tcl), on a suite of made-up tests in this folder: it counts pass,
# fail and nokit right, runs a later stage only after the earlier ones passed, shows a failing
# test's real error (the head of a Tcl error whose traceback is longer than the lines shown), and
# with the kit present passes nothing on a build that did not finish (no stamp, or a stale one).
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
check {[regexp -line {^1 passed, 3 failed, 1 skipped$} $out]} "counts: expected 1 passed, 3 failed (bad, deep, and stage2's one not run), 1 skipped"
check {[regexp -line {^PASS\s+stage1/good } $out] && [regexp -line {^FAIL\s+stage1/bad } $out] && [regexp -line {^SKIP\s+stage1/nokit .*nokit: missing everything} $out]} "verdicts of good, bad, nokit"
check {[regexp -line {^NOT RUN stage2 \(1 tests\): an earlier stage failed$} $out]} "stage2 ran after stage1 failed"
check {[regexp -line {^\s+\| FAIL: one is not two$} $out]} "the failed check's message is not shown"
check {[regexp -line {^\s+\| the real cause: 42$} $out]} "the Tcl error's message is not shown"

# no stamp: the build did not finish; a stamp older than a source: the build is stale
foreach {tag stamp why} [list missing [file normalize nostamp] "did not finish" stale [file normalize old] "changed after the build"] {
    if {$tag eq "stale"} { spit old ""; file mtime old [expr {[file mtime $repo/Makefile] - 10}] }
    set out [harness $stamp]
    check {[regexp -line {^0 passed, 5 failed, 0 skipped$} $out] && [regexp -line "^NOT RUN stage1 \\(4 tests\\): .*$why" $out]} "$tag stamp: tests ran or passed:\n$out"
    puts "$tag stamp: [lindex [split [string trim $out] \n] 0] / [lindex [split [string trim $out] \n] end]"
}
finish
