# needs: bench
# The Liberty bench's own time-step rule (tests/bench.tcl: a timing deck at min(step_max, its fastest
# output edge / edge_steps), a pin-capacitance deck at min(step_max, its input ramp / cap_ramp_steps),
# the line-capacitance deck at step_max) must stay converged: at a fixed set of points where the
# rule binds, the bench's figures at the rule's step against the same decks at a reference step, at
# most ref_max (1 ps, the bench's former fixed step) and at least twice as fine as the rule's.
# The points (first corner only, where the edges are fastest: 7.7 ps against 13 ps at the slow corner
# for vl_sdrv_1, so the edge bound is finest there; a window's length depends on the load alone, not
# on the corner; the rule's errors measured at both corners are alike, docs/reports/bench-step.md):
#   vl_inv_1  {0 0}: the fastest CMOS output edge (10 ps, step edge/10); {e e}: the longest CMOS
#             window (13 ns) at step_max; pin A at slews 0 and 3 (the finest and the coarsest ramp
#             bound) and 7 (the longest deck, at step_max)
#   vl_rx_1   {0 0}: its fastest edge (18 ps), driven from a line; its line pin's sine deck at step_max
#   vl_sdrv_1 {0 0}: the fastest edge of the library (a line's, 7.7 ps: step under 1 ps)
#   vl_wdrv_1 {e e}: the longest window of the bench (a terminated line's tail, 30 ns) at step_max
# Their reference runs cost 50-66 s of CPU, 13-15 % of the bench's, 40-56 s of it the two line
# drivers' points, which the issue asked for (docs/reports/bench-step.md).
# The rule's side is the bench's own measurement (build/bench/<corner>/<cell>.M, the Makefile's job
# that liberty_bench reads), cut to these points; the reference is measured here.  The comparison
# (bconv::compare) takes two measurement dicts of bench::measure; it is also tried on planted cases:
# values 1.1 and 0.9 tolerances off each way, one point alone off, and garbled or empty input.
source $env(REPO)/tests/lib.tcl
kit::require mosmodels spiceinit
source $repo/tests/bench.tcl

namespace eval bconv {
    # A quarter of the bench's own tolerances ON the grid (its tightest): the step is one of several
    # errors the bench's tolerances must hold (the characterizer's step and measurement, the bench's
    # crossings), so the rule may spend at most a quarter of them.  The rule's largest error measured
    # against 1 ps on all 12 points of every cell and corner is 0.24 tolerances (a receiver
    # transition at a 30 ps edge, 0.5 %); at these points 0.09 or less (docs/reports/bench-step.md).
    variable share 0.25
    # the reference step: at most ref_max ps and at most 1/ref_div of the rule's step
    variable ref_max 1.0
    variable ref_div 2.0
    proc refstep {step} {
        variable ref_max; variable ref_div
        return [format %.3g [expr {min($ref_max, $step / $ref_div)}]]
    }
    proc tolerance {kind ref static} {
        variable share
        switch -- $kind {
            time   { lassign $bench::tol_time_on rel abs }
            energy { lassign $bench::tol_energy_on rel abs; set abs [expr {max($abs, $bench::static_floor * $static)}] }
            cap    { set rel $bench::tol_cap; set abs 0 }
        }
        return [expr {$share * max($rel * abs($ref), $abs)}]
    }
    # One figure: m (the rule's) against r (the reference's); its line, and a failure when off.
    proc figure {resv key kind m r {static 0}} {
        upvar 1 $resv res
        if {![string is double -strict $m] || ![string is double -strict $r]} {
            dict lappend res F "$key: not a number (rule `$m', reference `$r')"
            return
        }
        set t [tolerance $kind $r $static]
        dict incr res n
        set x [expr {$t > 0 ? ($m - $r) / $t : ($m == $r ? 0 : 1e9)}]
        set txt [format "%s: rule %.6g reference %.6g (%+.2f of its tolerance %.3g)" $key $m $r $x $t]
        dict lappend res L "[expr {abs($x) <= 1 ? {ok  } : {FAIL}}] $txt"
        if {abs($x) > 1} { dict lappend res F $txt }
    }
    proc get {d args} { return [expr {[dict exists $d {*}$args] ? [dict get $d {*}$args] : "(missing)"}] }
    # Compare measurement M (the rule's) against R (the reference's): every timing point and pin
    # capacitance in either must be in both; every figure a number.  Returns dict n (figures compared),
    # F (failures), L (one line per figure).  Nothing compared is a failure.
    proc compare {M R} {
        set res [dict create n 0 F {} L {}]
        foreach {who D} [list "the rule's" $M "the reference's" $R] {
            if {[catch {dict size $D}] || ![dict exists $D timing] || ![dict exists $D caps]} {
                dict lappend res F "$who measurement: not a bench measurement (no timing or caps)"
            }
        }
        if {[llength [dict get $res F]]} { dict lappend res F "nothing compared"; return $res }
        if {[catch {
            set cell [get $M cell]
            set tm {}; set tr {}
            foreach c [get $M timing] { dict set tm [list [dict get $c arc from] [dict get $c arc to] [dict get $c point]] $c }
            foreach c [get $R timing] { dict set tr [list [dict get $c arc from] [dict get $c arc to] [dict get $c point]] $c }
            dict for {k c} $tm { if {![dict exists $tr $k]} { dict lappend res F "$cell [join $k]: no reference" } }
            dict for {k r} $tr {
                lassign $k from to pt
                set where "$cell $from->$to {$pt}"
                if {![dict exists $tm $k]} { dict lappend res F "$where: not measured by the rule"; continue }
                set m [dict get $tm $k]
                foreach ie {rise fall} {
                    if {[get $m res $ie out] ne [get $r res $ie out]} {
                        dict lappend res F "$where input $ie: output [get $m res $ie out] against the reference's [get $r res $ie out]"
                    }
                    foreach q {delay trans} { figure res "$where input $ie $q" time [get $m res $ie $q] [get $r res $ie $q] }
                    set st [expr {[dict exists $R cms] ? [get $r res $ie static] : 0}]
                    figure res "$where input $ie energy" energy [get $m res $ie energy] [get $r res $ie energy] $st
                }
                if {[get $r cycle] ne "" || [get $m cycle] ne ""} { figure res "$where cycle energy" energy [get $m cycle] [get $r cycle] }
            }
            set cm [get $M caps]; set cr [get $R caps]
            dict for {p x} $cm { if {![dict exists $cr $p]} { dict lappend res F "$cell pin $p capacitance: no reference" } }
            dict for {p x} $cr {
                if {![dict exists $cm $p]} { dict lappend res F "$cell pin $p capacitance: not measured by the rule"; continue }
                if {[dict exists $x line]} { figure res "$cell pin $p line capacitance" cap [get $cm $p line] [dict get $x line]; continue }
                foreach e {rise fall} {
                    if {![dict exists $x $e]} { dict lappend res F "$cell pin $p $e capacitance: no reference"; continue }
                    dict for {ij v} [dict get $x $e] { figure res "$cell pin $p $e capacitance at {$ij}" cap [get $cm $p $e $ij] $v }
                    if {[dict exists $cm $p $e]} {
                        dict for {ij v} [dict get $cm $p $e] { if {![dict exists $x $e $ij]} { dict lappend res F "$cell pin $p $e capacitance at {$ij}: no reference" } }
                    }
                }
            }
        } err]} { dict lappend res F "cannot read the measurements: $err" }
        if {![dict get $res n]} { dict lappend res F "nothing compared" }
        return $res
    }
}

# --- measuring: the rule's run, then each point and capacitance deck again at its reference step -----
set corner [lindex [dict keys $kit::corners] 0]
# cell {points {point regime ..} caps {slew-index regime ..}}; regime: edge (the step is the edge's
# bound, under step_max), ramp (the ramp's bound), max (step_max); a line pin's deck is named 0
set plan {
    vl_inv_1  {points {{0 0} edge {e e} max} caps {0 ramp 3 ramp 7 max}}
    vl_rx_1   {points {{0 0} edge} caps {0 max}}
    vl_sdrv_1 {points {{0 0} edge} caps {}}
    vl_wdrv_1 {points {{e e} max} caps {}}
}
# a measurement cut to the plan's timing points and pin-capacitance decks (by slew index; a line
# pin's deck is 0); each must be there
proc plan_only {M pts caps} {
    set T [lmap c [dict get $M timing] {expr {[dict get $c point] in $pts ? $c : [continue]}}]
    foreach p $pts { if {$p ni [lmap c $T {dict get $c point}]} { error "no point {$p}" } }
    dict set M timing $T
    set C {}; set CS {}
    dict for {p x} [dict get $M caps] {
        dict for {i s} [dict get $M capsteps $p] {
            if {($i eq "line" ? 0 : $i) ni $caps} continue
            dict set CS $p $i $s
            if {[dict exists $x line]} { dict set C $p $x; continue }
            foreach e {rise fall} { dict for {ij v} [dict get $x $e] { if {[lindex $ij 0] == $i} { dict set C $p $e $ij $v } } }
        }
    }
    set have {}
    dict for {p x} $CS { foreach i [dict keys $x] { lappend have [expr {$i eq "line" ? 0 : $i}] } }
    foreach i $caps { if {$i ni $have} { error "no capacitance deck at slew index $i" } }
    dict set M caps $C
    dict set M capsteps $CS
    return $M
}
# a reference dict from several runs: their timing points and capacitances together
proc merge {R M} {
    if {![llength $R]} { return $M }
    dict set R timing [concat [dict get $R timing] [dict get $M timing]]
    dict for {p x} [dict get $M caps] {
        if {[dict exists $x line]} { dict set R caps $p $x; continue }
        foreach e {rise fall} { dict for {ij v} [dict get $x $e] { dict set R caps $p $e $ij $v } }
    }
    return $R
}
set measured {}
dict for {cell want} $plan {
    built ext/$cell/$cell.pex.spice
    set pts [dict keys [dict get $want points]]
    set caps [dict keys [dict get $want caps]]
    set t0 [clock milliseconds]
    # the rule's side: the bench's own measurement (the Makefile's job, liberty_bench reads it too),
    # at the plan's points and capacitance decks
    set f [open [built bench/$corner/$cell.M]]; set M [read $f]; close $f
    if {[catch {plan_only $M $pts $caps} M]} { fail "$cell at $corner: the bench's measurement: $M"; continue }
    set t1 [clock milliseconds]
    # the rule binds where the plan says: the edge's or ramp's bound under step_max, or step_max itself
    foreach c [dict get $M timing] {
        set pt [dict get $c point]
        set st [dict get $c step]
        puts [format "%s {%s}: rule step %s ps (runs at %s), fastest edge %.2f ps, window %.3g ns" $cell $pt $st [dict get $c steps] [dict get $c edge] [dict get $c window]]
        switch [dict get $want points $pt] {
            edge { check {$st < $bench::step_max && abs($st - [dict get $c edge] / $bench::edge_steps) <= $bench::step_slack * $st} "$cell {$pt}: step $st ps is not its edge's bound ([dict get $c edge] ps / $bench::edge_steps)" }
            max  { check {$st == $bench::step_max} "$cell {$pt}: step $st ps is not step_max ($bench::step_max)" }
        }
    }
    dict for {p st} [dict get $M capsteps] {
        dict for {i s} $st {
            set ix [expr {$i eq "line" ? 0 : $i}]
            set rg [dict get $want caps $ix]
            puts "$cell pin $p deck $i: rule step $s ps"
            check {($rg eq "max") == ($s == $bench::step_max)} "$cell pin $p deck $i: step $s ps, the plan says $rg"
        }
    }
    # the reference: one run per reference step (timing points, then capacitance decks)
    set R {}; set ok 1
    set by {}
    foreach c [dict get $M timing] { dict lappend by [bconv::refstep [dict get $c step]] [dict get $c point] }
    dict for {rs p} $by {
        if {[catch {bench::measure $cell $corner $cell/ref_t$rs -points $p -caps none -step $rs} X]} { fail "$cell at $corner: reference at $rs ps: $X"; set ok 0; break }
        set R [merge $R $X]
    }
    set by {}
    dict for {p st} [dict get $M capsteps] { dict for {i s} $st { dict lappend by [bconv::refstep $s] [expr {$i eq "line" ? 0 : $i}] } }
    dict for {rs is} $by {
        if {[catch {bench::measure $cell $corner $cell/ref_c$rs -points {} -caps $is -step $rs} X]} { fail "$cell at $corner: reference at $rs ps: $X"; set ok 0; break }
        set R [merge $R $X]
    }
    if {!$ok} continue
    if {![dict exists $R caps]} { dict set R caps {} }
    set t2 [clock milliseconds]
    puts [format "%s: rule %.1f s, reference %.1f s (wall)" $cell [expr {($t1 - $t0) / 1e3}] [expr {($t2 - $t1) / 1e3}]]
    dict set measured $cell [list $M $R]
}

# --- the comparison -------------------------------------------------------------------------------
set n 0
dict for {cell mr} $measured {
    lassign $mr M R
    set res [bconv::compare $M $R]
    foreach l [dict get $res L] { puts $l }
    foreach f [dict get $res F] { fail "$corner $f" }
    incr n [dict get $res n]
}
check {$n > 0} "nothing was compared"

# --- the comparison tried on planted cases (on the first cell measured) ------------------------------
if {![dict size $measured]} { fail "no cell measured: the planted cases cannot run"; finish }
lassign [dict get $measured [lindex [dict keys $measured] 0]] M R
set clean [bconv::compare $M $R]
set all [dict get $clean n]
# M with one figure set to its reference's value plus k of its tolerance
proc moved {M R path kind k {static 0}} {
    set r [dict get $R {*}$path]
    set t [bconv::tolerance $kind $r $static]
    dict set M {*}$path [expr {$r + $k * $t}]
    return $M
}
# a timing point's path: the index of point pt in M's and R's timing lists
proc tpath {D pt} {
    set i 0
    foreach c [dict get $D timing] { if {[dict get $c point] eq $pt} { return $i }; incr i }
    error "no point $pt"
}
set pt [dict get [lindex [dict get $R timing] 0] point]
set cases {}
foreach {fig ie kind} {delay rise time trans fall time energy rise energy} {
    lappend cases [list timing $pt $ie $fig $kind]
}
set capcase [lindex [dict keys [dict get $R caps]] 0]
foreach k {1.1 -1.1 0.9 -0.9} {
    foreach cs $cases {
        lassign $cs - p ie fig kind
        set iM [tpath $M $p]; set iR [tpath $R $p]
        set tm [dict get $M timing]; set tr [dict get $R timing]
        set cr [lindex $tr $iR]
        set cmv [lindex $tm $iM]
        set r [dict get $cr res $ie $fig]
        set st [expr {$kind eq "energy" && [dict exists $R cms] ? [dict get $cr res $ie static] : 0}]
        dict set cmv res $ie $fig [expr {$r + $k * [bconv::tolerance $kind $r $st]}]
        set M2 [dict replace $M timing [lreplace $tm $iM $iM $cmv]]
        set res [bconv::compare $M2 $R]
        set F [dict get $res F]
        set name "$fig ($ie) at {$p} moved [format %+.1f $k] tolerances"
        if {abs($k) > 1} {
            check {[llength $F] == 1 && [string match "* {$p} input $ie $fig:*" [lindex $F 0]]} "$name: should fail there alone, failures: $F"
            check {[dict get $res n] == $all} "$name: the other figures should still be compared ([dict get $res n] of $all)"
        } else {
            check {![llength $F]} "$name: should pass, failures: $F"
        }
        puts [format "%-52s %s" $name [expr {[llength $F] ? "fails: [join $F {; }]" : "passes"}]]
    }
    # a pin capacitance (the first entry of the first pin)
    if {$capcase ne ""} {
        set x [dict get $R caps $capcase]
        set path [expr {[dict exists $x line] ? [list caps $capcase line] : [list caps $capcase rise [lindex [dict keys [dict get $x rise]] 0]]}]
        set res [bconv::compare [moved $M $R $path cap $k] $R]
        set F [dict get $res F]
        set name "[join [lrange $path 1 end]] capacitance moved [format %+.1f $k] tolerances"
        if {abs($k) > 1} { check {[llength $F] == 1} "$name: should fail there alone, failures: $F" } else { check {![llength $F]} "$name: should pass, failures: $F" }
        puts [format "%-52s %s" $name [expr {[llength $F] ? "fails: [join $F {; }]" : "passes"}]]
    }
}
# one point alone off (by 2 tolerances) among several: only its key fails, every other figure compared
if {[llength [dict get $M timing]] > 1} {
    set last [dict get [lindex [dict get $M timing] end] point]
    set iR [tpath $R $last]; set iM [tpath $M $last]
    set r [dict get [lindex [dict get $R timing] $iR] res fall delay]
    set tm [dict get $M timing]; set c [lindex $tm $iM]
    dict set c res fall delay [expr {$r + 2 * [bconv::tolerance time $r 0]}]
    set res [bconv::compare [dict replace $M timing [lreplace $tm $iM $iM $c]] $R]
    set F [dict get $res F]
    check {[llength $F] == 1 && [string match "* {$last} input fall delay:*" [lindex $F 0]] && [dict get $res n] == $all} \
        "one point off: should fail at {$last} alone with all $all figures compared, got [dict get $res n]: $F"
    puts "one point ({$last}) off by 2 tolerances: [join $F {; }]"
} else { fail "planted cases: the first cell has one timing point, the one-point case needs two" }
# garbled and empty input: each must fail
set iM [tpath $M $pt]
set tm [dict get $M timing]
set c [lindex $tm $iM]; dict unset c res rise energy
set nofig [dict replace $M timing [lreplace $tm $iM $iM $c]]
set c [lindex $tm $iM]; dict set c res fall trans "nan?"
set nonum [dict replace $M timing [lreplace $tm $iM $iM $c]]
set nopt [dict replace $M timing [lrange $tm 1 end]]
set nocaps [dict remove $M caps]
foreach {name A B} [list "empty measurement" {} $R "empty reference" $M {} "not a dict" "{unbalanced" $R \
        "no timing points and no capacitances" [dict replace $M timing {} caps {}] [dict replace $R timing {} caps {}] \
        "a figure missing (rise energy)" $nofig $R "a figure not a number" $nonum $R \
        "a point missing from the rule's measurement" $nopt $R "the capacitances missing" $nocaps $R] {
    set res [bconv::compare $A $B]
    check {[llength [dict get $res F]] > 0} "$name: should fail, passed ([dict get $res n] compared)"
    puts [format "%-52s fails: %s" $name [join [lrange [dict get $res F] 0 1] {; }]]
}
check {![llength [dict get $clean F]]} "the unplanted comparison should pass: [dict get $clean F]"
finish
