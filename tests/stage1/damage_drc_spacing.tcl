# needs: none
# Damage at the rule's edge: a Metal1 stub on vl_inv_1's output reaching toward the nMOS source
# strap, leaving 0.175 um (5 nm, one grid step, under M1.b = 0.18): the DRC step must report M1.b.
# The same stub leaving exactly 0.18 um must be clean (the check is not merely touchy).  The stub is
# 0.25 um tall, so its parallel run stays under the 1 um of the wide-metal rule M1.e.
# Both copies, renamed vl_inv_1_under and vl_inv_1_at, each between taps, are two contexts of one
# kit run, each judged by its own markers.
source $env(REPO)/tests/lib.tcl
kit::require drc magicrc
set here [pwd]
set tap ${tpl::prefix}tap
set cells [cellcopy cells]
file mkdir gds
set specs {}
foreach {tag x} {under 144 at 145} {
    file mkdir $tag; cd $tag
    # the strap's right edge is at x = 109 (1/200 um): 145 - 109 = 36 = 0.18 um
    set d [damaged vl_inv_1 {rect 175 104 261 900} "rect 175 104 261 900\nrect $x 150 175 200"]
    cd $here
    file mkdir $cells/vl_inv_1_$tag
    file copy $d/vl_inv_1/vl_inv_1.mag $cells/vl_inv_1_$tag/vl_inv_1_$tag.mag
    lappend specs ctx_$tag=$tap,vl_inv_1_$tag,$tap
    set stub($tag) [format %.3f [expr {($x - 109) / 200.0}]]
}
foreach c [list $tap vl_inv_1_under vl_inv_1_at] { magic $repo/scripts/gds.tcl CELL $c OUT [pwd]/gds/$c.gds CELLS_DIR $cells }
exec $py $repo/tests/cases/place.py ctx.gds ctx gds {*}$specs
set r [drc_contexts [pwd]/ctx.gds ctx drc {ctx_under ctx_at}]
check {![llength [dict get $r ""]]} "the DRC run: [join [dict get $r ""] {; }]"
foreach tag {under at} {
    set v [lmap l [dict get $r ctx_$tag] {regsub {^DRC \S+: } $l {}}]
    puts "stub at $stub($tag) um from the strap: [expr {[llength $v] ? [join $v {, }] : {clean}}]"
}
check {[lsearch -glob [dict get $r ctx_under] "*M1.b*"] >= 0} "under: DRC did not report the stub 5 nm under M1.b"
check {![llength [dict get $r ctx_at]]} "at: a stub at the rule was flagged: [join [dict get $r ctx_at] {, }]"
finish
