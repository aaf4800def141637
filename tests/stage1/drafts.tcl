# The issue-7 drafts (link/cms/drafts/<cell>/: .mag, .cdl) stay as link/cms/sizing.md says until they
# become library cells: each one, with the library's cells beside it, through the flow's own scripts:
# DRC (kit deck) between two taps, and LVS of its extraction against its CDL.
source $env(REPO)/tests/lib.tcl
kit::require drc magicrc netgen
file mkdir cells gds
foreach d [glob -type d $repo/cells/*] { file copy $d cells/ }
set drafts [lsort [glob -type d $repo/link/cms/drafts/*]]
check {[llength $drafts] > 0} "no drafts found"
set tap ${tpl::prefix}tap
foreach d $drafts {
    set c [file tail $d]
    file copy $d cells/
    foreach x [list $tap $c] { magic $repo/scripts/gds.tcl CELL $x OUT [pwd]/gds/$x.gds CELLS_DIR [file normalize cells] }
    exec $py $repo/tests/cases/place.py ctx_$c.gds ctx_$c gds "$tap,$c,$tap"
    set v [drc [pwd]/ctx_$c.gds ctx_$c drc_$c]
    puts "$c DRC: [expr {[llength $v] ? [join $v {, }] : {clean}}]"
    check {![llength $v]} "$c: [join $v {, }]"
    set here [pwd]; file mkdir ext_$c; cd ext_$c
    catch {magic $repo/scripts/extract.tcl CELL $c CELLS_DIR [file normalize ../cells]}
    cd $here
    set l [lvs [pwd]/ext_$c/$c.lvs.spice ctx_$c $d/$c.cdl $c lvs_$c]
    puts "$c LVS: $l"
    check {$l eq "PASS"} "$c LVS: $l"
}
finish
