# needs: none
# The README's test command where a check cannot run (the case c-nokit-exit, tests/fixtures): `make
# test' on a copy of the project (its files as a clone has them, no build) must exit non-zero and
# count the checks that could not run as failed, never `N passed, 0 failed':
# - the kit missing: PDK_ROOT an empty folder;
# - a tool missing: the kit there, magic not on PATH (every build step and test that uses it fails).
# The copies run `make test' with NPROC=2; the case with a tool missing stops at the first build steps
# and the tests that need none (the heavy jobs never start: their inputs are never made).
# The test asks for the kit (in a run without it, it could not do its second case), and does not run
# inside one of its own copies.
source $env(REPO)/tests/lib.tcl
kit::require magicrc
if {[info exists env(VL_NOKIT_EXIT)]} { puts "FAIL: nokit_exit inside a copy made by nokit_exit: not run again"; exit 1 }
# the project's files as a clone holds them (tracked, or new and not ignored): no build/
proc copy {dir} {
    global repo
    file delete -force $dir; file mkdir $dir
    foreach f [split [exec git -C $repo ls-files -co --exclude-standard] \n] {
        if {![file exists $repo/$f]} continue
        file mkdir [file dirname $dir/$f]
        file copy $repo/$f $dir/$f
    }
    return [file normalize $dir]
}
# `make test' in a copy (folder proj_TAG) with env pairs: {exit status, the summary line or the last line}
proc maketest {tag args} {
    set d [copy proj_$tag]
    set rc [catch {exec sh -c {cd "$1" && shift && exec env VL_NOKIT_EXIT=1 "$@" make NPROC=2 test} sh $d {*}$args > $tag.log 2>@1}]
    set h [open $tag.log]; set lines [split [string trim [read $h]] \n]; close $h
    set sum [lsearch -all -inline -regexp $lines {^\d+ passed, \d+ failed$}]
    return [list $rc [expr {[llength $sum] ? [lindex $sum end] : [lindex $lines end]}]]
}
# judge a run: non-zero exit, the summary last, failures counted
proc judged {what rc last} {
    set ok [expr {$rc != 0 && [regexp {^(\d+) passed, (\d+) failed$} $last -> p f] && $f > 0}]
    puts "$what: exit [expr {$rc ? "non-zero" : 0}], `$last'"
    check {$ok} "$what: `make test' gave exit [expr {$rc ? "non-zero" : 0}] and `$last'; expected a non-zero exit and failures counted"
}

# 1. the kit missing
file mkdir empty_pdk
lassign [maketest nokit PDK_ROOT=[file normalize empty_pdk]] rc last
judged "the kit missing" $rc $last
set h [open nokit.log]; set log [read $h]; close $h
check {[regexp -line {^nokit: } $log]} "the kit missing: `make test' did not say nokit"

# 2. a tool missing: PATH without magic (every other command the flow runs still there)
file mkdir bin_nomagic
foreach d [split $env(PATH) :] {
    foreach x [glob -nocomplain -directory $d *] {
        set n [file tail $x]
        if {$n eq "magic" || [file exists bin_nomagic/$n] || ![file executable $x] || [file isdirectory $x]} continue
        file link -symbolic bin_nomagic/$n $x
    }
}
check {![catch {exec env PATH=[file normalize bin_nomagic] sh -c {command -v make && command -v tclsh}}] && [catch {exec env PATH=[file normalize bin_nomagic] sh -c {command -v magic}}]} "the PATH without magic is not as meant"
lassign [maketest nomagic PATH=[file normalize bin_nomagic]] rc last
judged "magic missing" $rc $last
finish
