# needs: gds
# DRC of an array placed as a router would: rows flipped to share rails, mirrored neighbours,
# every cell next to every cell (itself included) in both orientations, taps between.
source $env(REPO)/tests/lib.tcl
kit::require drc
set tap ${tpl::prefix}tap
set cells [lsort [lmap g [glob [built gds]/*.gds] {file rootname [file tail $g]}]]
set row {}
foreach a $cells { foreach b $cells { foreach oa {"" :FN} { foreach ob {"" :FN} {
    lappend row $a$oa $b$ob $tap
}}}}
# three rows, each shifted by one cell so different cells stack across the shared rails
set rows {}
for {set r 0} {$r < 3} {incr r} { lappend rows [join [concat [lrange $row $r end] [lrange $row 0 [expr {$r-1}]]] ,] }
exec $py $repo/tests/cases/place.py array.gds array $build/gds [join $rows {;}]
set v [drc [pwd]/array.gds array drc_array]
check {![llength $v]} [join $v {, }]
finish
