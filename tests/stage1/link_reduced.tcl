# needs: none
# CI's share of `make link`: the least-delay repeated line of the longest wire at the typical corner,
# re-run here (the kit's cells extracted from the kit's GDS in this folder; one step run and one PRBS
# period at link::rate), against the committed figures (docs/reports/link-results.tsv) within
# link::ci_tol: delays rise, fall and mean, the PRBS median delay, the energy per bit.
# Damage that must be caught: the wire's c halved (the step run's delays), a committed delay moved by
# 10 %; and the tolerance at its limit: 1.1 % off either way fails, 0.9 % passes.
source $env(REPO)/tests/lib.tcl
kit::require mosmodels spiceinit scgds magicrc sclef
source $repo/link/bench.tcl
source $repo/link/report.tcl
set res $repo/docs/reports/link-results.tsv
if {![file exists $res]} { fail "docs/reports/link-results.tsv not committed (make link)"; finish }
set R [report::rows $res]
set len [lindex $wire::lengths end]
set corner [lindex [dict keys $link::corners] 0]
set lkname [lindex [lmap r $R {if {[dict get $r role] eq "least_delay" && [dict get $r length] == $len && [dict get $r corner] eq $corner} {dict get $r link} else continue}] 0]
if {![regexp {^(\S+) x (\d+)$} $lkname -> cell k]} { fail "no least-delay line for $len um at $corner in $res"; finish }
puts "re-running $lkname, $len um, $corner"
if {[catch {magic $repo/link/kitcells.tcl OUTDIR [pwd]/kitcells} out] || ![file exists kitcells/$cell.pex.spice]} {
    puts $out; fail "the kit's cells were not extracted"; finish
}
set lb::kitdir [pwd]/kitcells
set lk [lb::kitline $cell $k $len $corner]
set step [lb::simulate [pwd]/step $lk $corner [list step $link::hold]]
set prbs [lb::simulate [pwd]/prbs $lk $corner [list prbs [expr {1.0 / $link::rate}]]]
check {[dict get $prbs ok]} "not every bit received: [dict get $prbs why]"
set new [dict create delay_rise [dict get $step delay rise] delay_fall [dict get $step delay fall] \
    delay_mean [dict get $step delay mean] delay_prbs_median [dict get $prbs median] energy_rate [dict get $prbs energy]]
# the committed figures against a re-run: the failing figures
proc against {R new} {
    global lkname len corner
    set bad {}
    dict for {fig v} $new {
        set old [report::value $R least_delay $lkname $len $corner $fig]
        if {$old eq ""} { lappend bad "$fig: not committed"; continue }
        if {![lb::agree $v $old]} { lappend bad [format "%s: %.6g re-run, %.6g committed" $fig $v $old] }
    }
    return $bad
}
dict for {fig v} $new { puts [format "%-18s re-run %.6g, committed %s" $fig $v [report::value $R least_delay $lkname $len $corner $fig]] }
foreach x [against $R $new] { fail "re-run: $x" }

# damage: the wire's c halved; its step delays must not pass as the committed ones
set lh [lb::kitline $cell $k $len $corner -c [expr {[wire::c] / 2.0}]]
set half [lb::simulate [pwd]/half $lh $corner [list step $link::hold]]
set hd [dict create delay_rise [dict get $half delay rise] delay_fall [dict get $half delay fall] delay_mean [dict get $half delay mean]]
set caught [against $R $hd]
puts "c halved: [join $caught {; }]"
check {[llength $caught] == 3} "the wire's c halved passed as the committed line: [join $caught {; }]"

# damage: a committed delay moved by 10 %, and the tolerance's edges on either side
proc moved {k} {
    global R lkname len corner
    lmap r $R {
        if {[dict get $r role] eq "least_delay" && [dict get $r link] eq $lkname && [dict get $r length] == $len
            && [dict get $r corner] eq $corner && [dict get $r figure] eq "delay_mean"} { dict set r value [expr {[dict get $r value] * $k}] }
        set r
    }
}
foreach {k want} {1.1 1 1.011 1 0.989 1 1.009 0 0.991 0} {
    # against the committed figures themselves, so only the move counts
    set committed {}
    foreach fig [dict keys $new] { dict set committed $fig [report::value $R least_delay $lkname $len $corner $fig] }
    set bad [against [moved $k] $committed]
    puts "committed delay_mean x $k: [expr {[llength $bad] ? "caught ([join $bad {; }])" : "passes"}]"
    check {[llength $bad] == $want} "committed delay_mean x $k: [expr {[llength $bad] ? "caught" : "passed"}], expected the other"
}
finish
