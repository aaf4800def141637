# needs: none
# The tool and kit check that .ci/run makes before the tests (scripts/versions.tcl against
# docs/tools.md): it passes on this machine, and fails naming the difference on copies of the page
# with magic's version one patch on, with a kit file's fingerprint changed in one digit, and with
# ngspice's row gone; and it names a tool missing from PATH.
source $env(REPO)/tests/lib.tcl
kit::require magicrc
proc run {doc args} {
    global repo
    set rc [catch {exec env {*}$args tclsh $repo/scripts/versions.tcl $doc 2>@1} out]
    return [list $rc $out]
}
lassign [run $repo/docs/tools.md] rc out
puts $out
check {$rc == 0} "tools or kit differ from docs/tools.md"
set f [open $repo/docs/tools.md]; set doc [read $f]; close $f
regexp -line {^\| magic \| (\S+) \|} $doc -> mv
regexp -line {^\| kit mosmodels \| (\S+) \|} $doc -> mh
set mv2 [regsub {(\d+)$} $mv {[expr {\1 + 1}]}]; set mv2 [subst $mv2]
set mh2 [string map {0 1 1 2 2 3 3 4 4 5 5 6 6 7 7 8 8 9 9 a a b b c c d d e e f f 0} [string index $mh 0]][string range $mh 1 end]
foreach {tag from to want} [list \
    magic "| magic | $mv |" "| magic | $mv2 |" {^DIFF magic: \S+ \(made with \S+\)} \
    kit "| kit mosmodels | $mh |" "| kit mosmodels | $mh2 |" {^DIFF kit mosmodels .*made with} \
    norow [lindex [regexp -line -inline {^\| ngspice \|.*$} $doc] 0] "" {^DIFF ngspice: \S+, no row} ] {
    check {[string first $from $doc] >= 0} "$tag: `$from' not in docs/tools.md"
    set f [open $tag.md w]; puts -nonewline $f [string map [list $from $to] $doc]; close $f
    lassign [run $tag.md] rc out
    puts "$tag: exit $rc: [join [lsearch -all -inline [split $out \n] DIFF*] {; }]"
    check {$rc == 1 && [regexp -line $want $out] && [llength [lsearch -all [split $out \n] DIFF*]] == 1} "$tag: the changed page was not caught (alone)"
}
lassign [run $repo/docs/tools.md PATH=/usr/bin:/bin] rc out
puts "PATH without /usr/local/bin: exit $rc: [join [lsearch -all -inline [split $out \n] DIFF*] {; }]"
check {$rc == 1 && [regexp -line {^DIFF magic: not found on PATH} $out]} "a missing magic was not named"
finish
