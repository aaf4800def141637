# needs: gds
# DRC (kit deck, maximal rules, no density): the tap alone, and each tapless cell between two taps,
# assembled outside Magic; every such context in one layout, far enough apart that no rule sees two
# (scripts/drc_contexts.py), checked in one kit run and judged each by its own markers.
source $env(REPO)/tests/lib.tcl
kit::require drc
set tap ${tpl::prefix}tap
set specs {}
set names {}
foreach g [lsort [glob [built gds]/*.gds]] {
    set c [file rootname [file tail $g]]
    lappend names ctx_$c
    lappend specs ctx_$c=[expr {$c eq $tap ? $tap : "$tap,$c,$tap"}]
}
exec $py $repo/tests/cases/place.py cells.gds cells $build/gds {*}$specs
set r [drc_contexts [pwd]/cells.gds cells drc $names]
check {![llength [dict get $r ""]]} "the DRC run: [join [dict get $r ""] {; }]"
foreach n $names {
    set v [dict get $r $n]
    check {![llength $v]} "[string range $n 4 end]: [join $v {, }]"
    puts "[string range $n 4 end]: [expr {[llength $v] ? {violations} : {clean}}]"
}
finish
