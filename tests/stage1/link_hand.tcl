# needs: none
# The link bench against numbers worked out in closed form:
# 1. every committed energy per bit of the least-delay lines (docs/reports/link-results.tsv, at
#    link::rate and at the maximum rate, every length and corner) is at least the wire's own
#    full-swing charging energy, a C VDD^2 with a the PRBS-7's rising transitions per bit and C the
#    whole wire's (a value 1 % under the bound must fail the check).  A line that does not swing its
#    wire fully at the rate draws less (the least-energy lines' long segments at 1 Gb/s: link.md);
#    the least-delay lines swing theirs;
# 2. the unrepeated line (the kit's largest inverter driving the whole longest wire, typical corner)
#    reaches the far end within link::rc_tol of the distributed-RC estimate: 0.38 R C, plus the
#    driver's share (its delay from the kit's Liberty at the wire's and receiver's capacitance), plus
#    0.69 R C_receiver.  (Estimates 16 % off either way must fail the same check, 14 % pass.)
source $env(REPO)/tests/lib.tcl
kit::require mosmodels spiceinit scgds magicrc sclef sclib_typ
source $repo/link/bench.tcl
source $repo/link/report.tcl
source $repo/scripts/libcompare.tcl
set res $repo/docs/reports/link-results.tsv
if {![file exists $res]} { fail "docs/reports/link-results.tsv not committed (make link)"; finish }
lassign [lb::rising] up nb
set act [expr {double($up) / $nb}]
puts "PRBS-7: $up rising transitions in $nb bits"
proc bound {len corner} {
    global act
    set vdd [lindex [dict get $link::corners $corner] 1]
    return [expr {$act * [wire::c] * $len * 1e-3 * $vdd * $vdd}]   ;# fF * V^2 = fJ; /1000 -> pJ
}
proc covers {e b} { return [expr {$e >= $b}] }
set n 0
foreach r [report::rows $res] {
    if {[dict get $r role] ne "least_delay" || [dict get $r figure] ni {energy_rate energy_max}} continue
    set b [bound [dict get $r length] [dict get $r corner]]
    set e [dict get $r value]
    puts [format "%-40s %5d um %-16s %-11s %.4f pJ >= %.4f pJ" "[dict get $r role] [dict get $r link]" [dict get $r length] [dict get $r corner] [dict get $r figure] $e $b]
    check {[covers $e $b]} "[dict get $r link], [dict get $r length] um, [dict get $r corner]: [dict get $r figure] $e pJ under the wire's own $b pJ"
    incr n
}
check {$n > 0} "no energy in $res"
set b [bound [lindex $wire::lengths end] [lindex [dict keys $link::corners] 0]]
check {![covers [expr {0.99 * $b}] $b] && [covers [expr {1.01 * $b}] $b]} "the bound check is wrong at 1 % either side of it"

# 2. the unrepeated line
if {[catch {magic $repo/link/kitcells.tcl OUTDIR [pwd]/kitcells} out]} { puts $out; fail "the kit's cells were not extracted"; finish }
set lb::kitdir [pwd]/kitcells
set corner [lindex [dict keys $link::corners] 0]
set len [lindex $wire::lengths end]
set drv [lindex [lsort -dictionary [lsearch -all -inline $link::repeaters *_inv_*]] end]
set lk [lb::kitline $drv 1 $len $corner]
set s [lb::simulate [pwd]/step $lk $corner [list step $link::hold]]
set sim [expr {([dict get $s far rise] + [dict get $s far fall]) / 2.0}]
# the estimate: wire R and C, the receiver's input capacitance and the driver's delay from the kit's Liberty
set K [lib::read [kit::path sclib_typ]]
set R [expr {[wire::r 25] * $len}]; set C [expr {[wire::c] * $len * 1e-15}]
set crx [expr {[lib::attr [lib::pin $K $link::receiver A] capacitance] * 1e-12}]
set a [lib::arc $K $drv Y A]
set load [expr {($C + $crx) * 1e12}]
set slew [expr {$link::edge * 0.6}]
set dd [expr {([lib::interp [dict get $a cell_rise] $slew $load] + [lib::interp [dict get $a cell_fall] $slew $load]) / 2.0}]
set est [expr {0.38 * $R * $C * 1e9 + $dd + 0.69 * $R * $crx * 1e9}]
puts [format "unrepeated %s on %d um: simulated %.1f ps to the far end; estimate %.1f ps (0.38 RC %.1f, driver %.1f at %.3f pF, 0.69 R C_rx %.1f): %+.1f %%" \
    $drv $len [expr {$sim * 1000}] [expr {$est * 1000}] [expr {380 * $R * $C * 1e9}] [expr {$dd * 1000}] $load [expr {690 * $R * $crx * 1e9}] [expr {100 * ($sim - $est) / $est}]]
proc near {sim est} { return [expr {abs($sim - $est) <= $link::rc_tol * $est}] }
check {[near $sim $est]} "the unrepeated line's delay is more than [expr {100 * $link::rc_tol}] % from the estimate"
foreach {k want} {1.16 0 0.84 0 1.14 1 0.86 1} {
    check {[near [expr {$est * $k}] $est] == $want} "a delay $k x the estimate: [expr {$want ? "refused" : "accepted"}] at 15 %"
}
finish
