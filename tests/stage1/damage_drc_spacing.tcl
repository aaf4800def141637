# Damage: vl_inv_1's output Metal1 widened to 0.085 um from the source strap (M1.b is 0.18).
# The DRC step must report it.
source $env(REPO)/tests/lib.tcl
kit::require drc magicrc
set cells [damaged vl_inv_1 {rect 175 104 261 900} {rect 130 104 261 900}]
file mkdir gds
foreach c [list ${tpl::prefix}tap vl_inv_1] { magic $repo/scripts/gds.tcl CELL $c OUT [pwd]/gds/$c.gds CELLS_DIR $cells }
exec $py $repo/tests/cases/place.py ctx.gds ctx gds "${tpl::prefix}tap,vl_inv_1,${tpl::prefix}tap"
set v [drc [pwd]/ctx.gds ctx drc]
puts "DRC on the damaged copy: [join $v {, }]"
check {[lsearch -glob $v "*M1.b*"] >= 0} "DRC did not report the cut spacing (M1.b)"
finish
