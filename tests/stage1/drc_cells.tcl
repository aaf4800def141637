# needs: gds
# DRC (kit deck, maximal rules, no density): the tap alone, and each tapless cell between two taps,
# assembled outside Magic.
source $env(REPO)/tests/lib.tcl
kit::require drc
set tap ${tpl::prefix}tap
foreach g [glob [built gds]/*.gds] {
    set c [file rootname [file tail $g]]
    if {$c eq $tap} {
        set v [drc $g $c drc_$c]
    } else {
        exec $py $repo/tests/cases/place.py ctx_$c.gds ctx_$c $build/gds "$tap,$c,$tap"
        set v [drc [pwd]/ctx_$c.gds ctx_$c drc_$c]
    }
    check {![llength $v]} "$c: [join $v {, }]"
    puts "$c: [expr {[llength $v] ? {violations} : {clean}}]"
}
finish
