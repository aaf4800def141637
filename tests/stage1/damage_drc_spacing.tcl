# needs: none
# Damage at the rule's edge: a Metal1 stub on vl_inv_1's output reaching toward the nMOS source
# strap, leaving 0.175 um (5 nm, one grid step, under M1.b = 0.18): the DRC step must report M1.b.
# The same stub leaving exactly 0.18 um must be clean (the check is not merely touchy).  The stub is
# 0.25 um tall, so its parallel run stays under the 1 um of the wide-metal rule M1.e.
source $env(REPO)/tests/lib.tcl
kit::require drc magicrc
set here [pwd]
foreach {tag x want} {under 144 M1.b at 145 clean} {
    file mkdir $tag; cd $tag
    # the strap's right edge is at x = 109 (1/200 um): 145 - 109 = 36 = 0.18 um
    set cells [damaged vl_inv_1 {rect 175 104 261 900} "rect 175 104 261 900\nrect $x 150 175 200"]
    file mkdir gds
    foreach c [list ${tpl::prefix}tap vl_inv_1] { magic $repo/scripts/gds.tcl CELL $c OUT [pwd]/gds/$c.gds CELLS_DIR $cells }
    exec $py $repo/tests/cases/place.py ctx.gds ctx gds "${tpl::prefix}tap,vl_inv_1,${tpl::prefix}tap"
    set v [drc [pwd]/ctx.gds ctx drc]
    cd $here
    puts "stub at [format %.3f [expr {($x - 109) / 200.0}]] um from the strap: [expr {[llength $v] ? [join $v {, }] : {clean}}]"
    if {$want eq "clean"} {
        check {![llength $v]} "$tag: a stub at the rule was flagged: [join $v {, }]"
    } else {
        check {[lsearch -glob $v "*M1.b*"] >= 0} "$tag: DRC did not report the stub 5 nm under M1.b"
    }
}
finish
