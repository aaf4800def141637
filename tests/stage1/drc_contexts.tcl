# needs: gds
# The DRC's split of one kit run into contexts (scripts/drc.tcl with context names,
# scripts/drc_contexts.py) cannot be fooled:
# - one run, a tapless inverter (LU.a, LU.b: no tap within 20 um) between clean contexts: it alone
#   is named, with both rules, the others clean (a neighbour's tap too near would have served it);
# - the same report split against garbled inputs must fail, each for its own reason: a context
#   missing from the layout, contexts too close, an empty or cut-short report, an item without
#   geometry, an item in a cell the report does not list, a marker in no context's window, a marker
#   of a cell in the window of a context that does not hold it; and no report at all (drc.tcl).
source $env(REPO)/tests/lib.tcl
kit::require drc
set tap ${tpl::prefix}tap
set names {ctx_tap ctx_inv ctx_bare ctx_fill}
set specs [list ctx_tap=$tap ctx_inv=$tap,vl_inv_1,$tap ctx_bare=vl_inv_1 ctx_fill=$tap,vl_fill_1,$tap]
exec $py $repo/tests/cases/place.py mix.gds mix $build/gds {*}$specs
set r [drc_contexts [pwd]/mix.gds mix drc $names]
foreach n $names {
    set v [lmap l [dict get $r $n] {regsub {^DRC \S+: } $l {}}]
    puts "$n: [expr {[llength $v] ? [join $v {, }] : {clean}}]"
}
check {![llength [dict get $r ""]]} "the DRC run: [join [dict get $r ""] {; }]"
foreach n {ctx_tap ctx_inv ctx_fill} { check {![llength [dict get $r $n]]} "$n named: [join [dict get $r $n] {, }]" }
foreach rule {LU.a LU.b} {
    check {[lsearch -glob [dict get $r ctx_bare] "DRC ctx_bare: $rule x*"] >= 0} "the tapless inverter's $rule not named"
}

# the split alone, on a layout and report: {exit-status lines}
proc split_report {gds report names} {
    global py repo
    set code 0
    if {[catch {exec $py $repo/scripts/drc_contexts.py $gds mix $report {*}$names} out opts]} {
        set code [lindex [dict get $opts -errorcode] 2]
        regsub {\nchild process exited abnormally$} $out {} out
    }
    return [list $code [split $out \n]]
}
# a garbled case must fail, and say why (a line `DRC contexts: ...' matching the pattern)
proc garbled {what gds report names pattern} {
    lassign [split_report $gds $report $names] code lines
    set why [lsearch -inline -regexp $lines "^DRC contexts: .*$pattern"]
    puts "$what: exit $code, [expr {$why ne "" ? $why : "no reason matching `$pattern'"}]"
    check {$code == 1 && $why ne ""} "$what: not caught ([join $lines {; }])"
}
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc spit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }
set rep [glob drc/*_full.lyrdb]
set xml [slurp $rep]
lassign [split_report mix.gds $rep $names] code lines
check {$code == 1 && [llength [lsearch -all -regexp $lines {^DRC contexts:}]] == 0} "the split, run again: [join $lines {; }]"
# each context's origin and box in the layout (um)
foreach l [split [exec $py -c {
import sys, klayout.db as db
ly = db.Layout(); ly.read(sys.argv[1])
for i in ly.cell("mix").each_inst():
    b = i.dbbox(); t = i.dcplx_trans.disp
    print(i.cell.name, t.x, t.y, b.left, b.right)
} mix.gds] \n] {
    lassign $l n ox oy left right
    set org($n) "$ox,$oy"; set lo($n) $left; set hi($n) $right
}
# a new item in a report: rule LU.a, in cell, one value
proc item {cell value} {
    return "<item><tags/><category>'LU.a'</category><cell>$cell</cell><visited>false</visited><multiplicity>1</multiplicity><values><value>$value</value></values></item>\n"
}
proc with_item {xml it} { return [string map [list "</items>" "$it</items>"] $xml] }

# a context missing from the layout
exec $py $repo/tests/cases/place.py less.gds mix $build/gds {*}[lrange $specs 0 2]
garbled "a context missing from the layout" less.gds $rep $names {ctx_fill not placed}
# contexts too close: ctx_bare moved to 100 um from ctx_inv
exec $py -c {
import sys, klayout.db as db
ly = db.Layout(); ly.read(sys.argv[1])
for i in ly.cell("mix").each_inst():
    if i.cell.name == "ctx_bare":
        i.transform(db.DTrans(float(sys.argv[3]), 0))
ly.write(sys.argv[2])
} mix.gds near.gds [expr {$hi(ctx_inv) + 100 - $lo(ctx_bare)}]
garbled "contexts 100 um apart" near.gds $rep $names {ctx_bare and ctx_inv .* apart}
# empty and cut-short reports
spit empty.lyrdb ""
garbled "an empty report" mix.gds empty.lyrdb $names {cannot read the report}
spit short.lyrdb [string range $xml 0 [expr {[string length $xml] / 2}]]
garbled "a cut-short report" mix.gds short.lyrdb $names {cannot read the report}
# an item whose only value is a number: no geometry to place
spit float.lyrdb [with_item $xml [item mix "float: 3"]]
garbled "an item without geometry" mix.gds float.lyrdb $names {cannot read its rule, geometry or cell}
# an item in a cell the report does not list
spit nocell.lyrdb [with_item $xml [item nowhere "box: (0,0;1,1)"]]
garbled "an item in an unlisted cell" mix.gds nocell.lyrdb $names {cannot read the report}
# a marker in the gap between ctx_inv and ctx_bare: in no window
set mid [expr {($hi(ctx_inv) + $lo(ctx_bare)) / 2}]
spit gap.lyrdb [with_item $xml [item mix "box: ($mid,1;[expr {$mid + 1}],2)"]]
garbled "a marker between contexts" mix.gds gap.lyrdb $names {lies in 0 context windows}
# a marker spanning the layout (a chip-wide rule's): in no window either
spit wide.lyrdb [with_item $xml [item mix "box: ($lo(ctx_tap),1;$hi(ctx_fill),2)"]]
garbled "a marker across contexts" mix.gds wide.lyrdb $names {lies in 0 context windows}
# a marker of vl_fill_1 (held by ctx_fill alone) placed in ctx_bare's window
set cell "<cell><name>vl_fill_1</name><variant/><layout-name>vl_fill_1</layout-name><references><ref><parent>mix</parent><trans>r0 *1 $org(ctx_bare)</trans></ref></references></cell>\n"
spit owner.lyrdb [with_item [string map [list "</cells>" "$cell</cells>"] $xml] [item vl_fill_1 "box: (0.1,1;0.2,2)"]]
garbled "a cell's marker in another context" mix.gds owner.lyrdb $names {vl_fill_1 lies in the window of ctx_bare}
# no report at all: the kit run on a layout that is not there
set r [drc_contexts [pwd]/none.gds mix drc_none $names]
puts "no layout: [join [dict get $r ""] {; }]"
check {[lsearch -glob [dict get $r ""] "DRC gave no report*"] >= 0} "a run without a report passed: [join [dict get $r ""] {; }]"
finish
