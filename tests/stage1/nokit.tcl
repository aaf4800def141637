# needs: none
# With the kit missing (PDK_ROOT an empty folder), every other test that asks for the kit
# (kit::require) says `nokit`, names what is missing, and exits 2: it could not run, which the
# harness counts as failed (tests/stage1/harness.tcl; `make test' as a whole: nokit_exit.tcl).
# A test that asks nothing of the kit must pass without it.
source $env(REPO)/tests/lib.tcl
file mkdir empty_pdk
set me [file tail [info script]]
foreach t [lsort [glob $repo/tests/stage*/*.tcl]] {
    if {[file tail $t] eq $me} continue
    set name [file tail [file dirname $t]]/[file rootname [file tail $t]]
    set dir [file join run [string map {/ _} $name]]
    file mkdir $dir
    set rc [catch {exec sh -c {cd "$1" && PDK_ROOT="$2" REPO="$3" tclsh "$4"} sh $dir [file normalize empty_pdk] $repo $t} out opts]
    set code [expr {$rc ? [lindex [dict get $opts -errorcode] end] : 0}]
    set ok [expr {$code == 2 && [regexp -line {^nokit: missing \S.*} $out]}]
    puts "$name: exit $code, [lindex [split $out \n] 0]"
    # a test that asks nothing of the kit (the harness's own) runs as ever
    set f [open $t]; set needs [regexp {kit::require} [read $f]]; close $f
    if {!$needs} {
        check {$code == 0} "$name needs no kit but did not pass without it"
        continue
    }
    check {$ok} "$name did not report nokit with the kit missing"
}
finish
