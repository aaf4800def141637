# needs: ext
# CI's share of `make link-cms`: the current-mode link as the library builds it (the extracted
# vl_wdrv_1 -> reference wire -> extracted vl_rx_1 -> the kit's sg13g2_dlhq_1) at the shortest wire
# and the typical corner, re-run here against the committed figures (docs/reports/link-cms-results.tsv):
# - DC operating points, input low and high: near- and far-end levels within link::ci_volts (1 mV,
#   under 1 % of the far end's 100-130 mV swing), each cell's static current within link::ci_tol
#   where above 1 uA (the off driver's leakage, nA, is no figure the report uses);
# - the step's delays rise, fall and mean within link::ci_tol.
# The re-run is the same deck on the same netlists and ngspice: only the simulator's numerical
# tolerance (uV, fs) may separate it from the committed run; 1 % / 1 mV leave room for that and
# still catch a changed cell, wire or bench.
# Damage that must be caught: the wire's c halved (the step's delays), the schematic pair in place of
# the extracted one (the levels: 2-6 mV off); each tolerance at its limit:
# a committed figure 1.1 % (1.1 mV) off either way fails, 0.9 % (0.9 mV) passes.
# The transmitter (issue 8: the weak and the strong driver on one line, docs/reports/link-tx-results.tsv)
# the same way, at the same length and corner, on the netlists its results name: DC levels, each
# cell's static current (the strong cell's on a supply node of its own), the step's delays; damage:
# the strong driver left out (the weak driver's own step, re-run above, against the transmitter's
# committed delays); each tolerance at its limit on the transmitter's figures.
# The report: docs/reports/link.md must be what link/report.tcl writes from the three committed
# results files; a number changed in the report, or in either current-mode link's results, must be
# caught.
source $env(REPO)/tests/lib.tcl
kit::require mosmodels spiceinit scgds magicrc sclef
source $repo/link/bench.tcl
source $repo/link/cms.tcl
source $repo/link/report.tcl
set cms::simdir [pwd]/sim
set res $repo/docs/reports/link-cms-results.tsv
if {![file exists $res]} { fail "docs/reports/link-cms-results.tsv not committed (make link-cms)"; finish }
set R [report::rows $res {role cms link cms}]
set len [lindex $wire::lengths 0]
set corner [lindex [dict keys $link::corners] 0]
# the committed figures must be the extracted pair's, the netlists this test re-runs
set h [report::header $res]
foreach {k c} {driver vl_wdrv_1 receiver vl_rx_1} {
    set net($k) [built ext/$c/$c.pex.spice]
    check {[dict get $h $k] eq "build/ext/$c/$c.pex.spice"} "the committed $k is [dict get $h $k], not the extracted $c"
}
puts "re-running $net(driver) + $net(receiver), $len um, $corner"
if {[catch {magic $repo/link/kitcells.tcl OUTDIR [pwd]/kitcells} out] || ![file exists kitcells/$link::latch.pex.spice]} {
    puts $out; fail "the kit's cells were not extracted"; finish
}
set lb::kitdir [pwd]/kitcells
set o [cms::op [lb::cmsline $net(driver) $net(receiver) $len $corner -split 1] $corner [pwd]/op]
set step [lb::simulate [pwd]/step [lb::cmsline $net(driver) $net(receiver) $len $corner] $corner [list step $link::hold]]
set new {}
foreach d {0 1} { foreach k {near far idrv irx} { dict set new op${d}_$k [dict get $o $d $k] } }
foreach e {rise fall mean} { dict set new delay_$e [dict get $step delay $e] }

# a figure against the committed one: levels in volts, the rest relative; the failing figures
proc agree {fig new old} {
    if {[string match *_near $fig] || [string match *_far $fig]} { return [expr {abs($new - $old) <= $link::ci_volts}] }
    return [lb::agree $new $old]
}
# (lk: the rows' link, cms the weak driver's, tx the transmitter's)
proc against {R new {lk cms}} {
    global len corner
    set bad {}
    dict for {fig v} $new {
        set old [report::value $R cms $lk $len $corner $fig]
        if {$old eq ""} { lappend bad "$fig: not committed"; continue }
        if {[string match op?_i* $fig] && abs($old) < 1e-6} continue
        if {![agree $fig $v $old]} { lappend bad [format "%s: %.6g re-run, %.6g committed" $fig $v $old] }
    }
    return $bad
}
dict for {fig v} $new { puts [format "%-12s re-run %.6g, committed %s" $fig $v [report::value $R cms cms $len $corner $fig]] }
foreach x [against $R $new] { fail "re-run: $x" }

# damage: the wire's c halved; its step delays must not pass as the committed ones
set half [lb::simulate [pwd]/half [lb::cmsline $net(driver) $net(receiver) $len $corner -c [expr {[wire::c] / 2.0}]] $corner [list step $link::hold]]
set hd [dict create delay_rise [dict get $half delay rise] delay_fall [dict get $half delay fall] delay_mean [dict get $half delay mean]]
set caught [against $R $hd]
puts "c halved: [join $caught {; }]"
check {[llength $caught] == 3} "the wire's c halved passed as the committed link: [join $caught {; }]"

# damage: the schematic pair (link/cms/*.cdl, no parasitics) in place of the extracted one; its
# settled levels must not pass as the committed ones
set o [cms::op [lb::cmsline $repo/link/cms/vl_wdrv_1.cdl $repo/link/cms/vl_rx_1.cdl $len $corner -split 1] $corner [pwd]/op_cdl]
set sd {}
foreach d {0 1} { foreach k {near far} { dict set sd op${d}_$k [dict get $o $d $k] } }
set caught [against $R $sd]
puts "schematic pair: [join $caught {; }]"
check {[llength $caught] == 4} "the schematic pair's levels passed as the extracted pair's: [join $caught {; }]"

# the tolerances at their limits: a committed figure moved (by k, or by k volts for a level), against
# the committed figures themselves, so only the move counts
proc moved {fig how k {R ""}} {
    global len corner
    if {$R eq ""} { set R $::R }
    lmap r $R {
        if {[dict get $r length] == $len && [dict get $r corner] eq $corner && [dict get $r figure] eq $fig} {
            dict set r value [expr {$how eq "x" ? [dict get $r value] * $k : [dict get $r value] + $k}]
        }
        set r
    }
}
set committed {}
foreach fig [dict keys $new] { dict set committed $fig [report::value $R cms cms $len $corner $fig] }
foreach {fig how k want} {
    delay_mean x 1.011 1  delay_mean x 0.989 1  delay_mean x 1.009 0  delay_mean x 0.991 0
    op1_idrv x 1.011 1  op1_idrv x 0.989 1  op1_idrv x 1.009 0  op1_idrv x 0.991 0
    op1_far + 0.0011 1  op1_far + -0.0011 1  op1_far + 0.0009 0  op1_far + -0.0009 0
    op0_near + 0.0011 1  op0_near + -0.0011 1  op0_near + 0.0009 0  op0_near + -0.0009 0} {
    set bad [against [moved $fig $how $k] $committed]
    puts "committed $fig $how $k: [expr {[llength $bad] ? "caught ([join $bad {; }])" : "passes"}]"
    check {[llength $bad] == $want} "committed $fig $how $k: [expr {[llength $bad] ? "caught" : "passed"}], expected the other"
}

# --- the transmitter: vl_wdrv_1 and vl_sdrv_1 on one line ------------------------------------------
set txres $repo/docs/reports/link-tx-results.tsv
if {![file exists $txres]} { fail "docs/reports/link-tx-results.tsv not committed (make link-cms)"; finish }
set TX [report::rows $txres {role cms link tx}]
set th [report::header $txres]
# the committed figures must be the extracted transmitter's and receiver's, the netlists re-run here
set tds [report::drivers $txres]
check {$tds eq [list build/ext/vl_wdrv_1/vl_wdrv_1.pex.spice build/ext/vl_sdrv_1/vl_sdrv_1.pex.spice]} "the committed transmitter is [join $tds { + }], not the extracted vl_wdrv_1 + vl_sdrv_1"
check {[dict get $th receiver] eq "build/ext/vl_rx_1/vl_rx_1.pex.spice"} "the committed transmitter's receiver is [dict get $th receiver], not the extracted vl_rx_1"
set txd [list $net(driver) [built ext/vl_sdrv_1/vl_sdrv_1.pex.spice]]
puts "re-running the transmitter [join $txd { + }] + $net(receiver), $len um, $corner"
set o [cms::op [lb::cmsline $txd $net(receiver) $len $corner -split 2] $corner [pwd]/txop]
set txstep [lb::simulate [pwd]/txstep [lb::cmsline $txd $net(receiver) $len $corner] $corner [list step $link::hold]]
set txnew {}
foreach d {0 1} { foreach k {near far idrv idrv2 irx} { dict set txnew op${d}_$k [dict get $o $d $k] } }
foreach e {rise fall mean} { dict set txnew delay_$e [dict get $txstep delay $e] }
dict for {fig v} $txnew { puts [format "%-12s re-run %.6g, committed %s" $fig $v [report::value $TX cms tx $len $corner $fig]] }
foreach x [against $TX $txnew tx] { fail "transmitter re-run: $x" }
# damage: the strong driver left out (the weak driver's step above); its delays must not pass as the
# transmitter's
set wd {}; dict for {e v} [dict get $step delay] { dict set wd delay_$e $v }
set caught [against $TX $wd tx]
puts "strong driver left out: [join $caught {; }]"
check {[llength $caught] == 3} "the weak driver alone passed as the transmitter: [join $caught {; }]"
# the tolerances at their limits, on the transmitter's figures
set committed {}
foreach fig [dict keys $txnew] { dict set committed $fig [report::value $TX cms tx $len $corner $fig] }
foreach {fig how k want} {
    delay_mean x 1.011 1  delay_mean x 0.989 1  delay_mean x 1.009 0  delay_mean x 0.991 0
    op1_idrv2 x 1.011 1  op1_idrv2 x 0.989 1  op1_idrv2 x 1.009 0  op1_idrv2 x 0.991 0
    op0_far + 0.0011 1  op0_far + -0.0011 1  op0_far + 0.0009 0  op0_far + -0.0009 0} {
    set bad [against [moved $fig $how $k $TX] $committed tx]
    puts "committed transmitter $fig $how $k: [expr {[llength $bad] ? "caught ([join $bad {; }])" : "passes"}]"
    check {[llength $bad] == $want} "committed transmitter $fig $how $k: [expr {[llength $bad] ? "caught" : "passed"}], expected the other"
}

# the report: written again from the committed results, it must be the committed one
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc spit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }
set kit $repo/docs/reports/link-results.tsv
set md [slurp $repo/docs/reports/link.md]
# the first line where two reports differ, or ""
proc differ {a b} {
    foreach x [split $a \n] y [split $b \n] { if {$x ne $y} { return "report:  $x\n    written: $y" } }
    return ""
}
report::write $kit [list $res $txres] [pwd]/link.md
set d [differ $md [slurp link.md]]
check {$d eq ""} "docs/reports/link.md is not what link/report.tcl writes from the committed results:\n    $d"
# damage, for each current-mode link: a figure of its rows changed in its results (the report no
# longer matches), and a number changed in the report's rows (it no longer matches the results)
foreach {f label} [list $res "weak driver" $txres transmitter] {
    set t [slurp $f]
    set fig delay_mean
    if {![regexp -line "^$len\t$corner\t$fig\t(\\S+)$" $t line v]} { fail "$fig for $len um $corner not in [file tail $f]"; finish }
    # (under the committed file's name, which the report states)
    file delete -force moved; file mkdir moved
    spit moved/[file tail $f] [string map [list $line "$len\t$corner\t$fig\t[expr {$v * 1.1}]"] $t]
    report::write $kit [lmap x [list $res $txres] {expr {$x eq $f ? "moved/[file tail $f]" : $x}}] [pwd]/moved.md
    set d [differ $md [slurp moved.md]]
    puts "$label results $fig x 1.1: [expr {$d eq "" ? "NOT caught" : "caught:\n    $d"}]"
    check {$d ne ""} "a $label results figure moved by 10 %: the committed report still matched"
    set row [lsearch -inline -regexp [split $md \n] "^\\| current-mode, $label"]
    if {![regexp {\| (\d+) / \d+ / \d+ \|} $row - r]} { fail "no delays in the report's $label row: $row"; finish }
    set md2 [string map [list $row [string map [list "| $r /" "| [expr {$r + 1}] /"] $row]] $md]
    set d [differ $md2 [slurp link.md]]
    puts "report $label delay + 1 ps: [expr {$d eq "" ? "NOT caught" : "caught:\n    $d"}]"
    check {$md2 ne $md && $d ne ""} "a report $label delay changed by 1 ps still matched the results"
}
finish
