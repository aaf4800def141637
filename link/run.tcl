#!/usr/bin/env tclsh
# `make link`: the kit's repeated line on the reference wire, measured as LINK-SPEC.md defines.
#  1. sweep (typical corner, every length): each repeater cell and segment count of tech/wire.tcl,
#     a step run (delay) and a PRBS period at link::rate (energy per bit);
#  2. per length, the configuration of least mean delay and the one of least energy x delay;
#  3. for those, at every link corner: step delays, the PRBS run's median delay and energy at
#     link::rate, the maximum rate (bisection) with its eye width and energy per bit there;
#  4. once (least delay, longest wire, typical): the same step and PRBS run with twice the sections
#     per mm and half the time step, to show both move delay and energy by less than 1 %.
# Writes OUT/link-results.tsv and OUT/link.md, the kit's line alone (`make link` copies the results to
# docs/reports/ and writes docs/reports/link.md with the current-mode link's: link/report.tcl).
#   tclsh link/run.tcl [-jobs N] [-out DIR]
set top [file dirname [file dirname [file normalize [info script]]]]
source $top/link/bench.tcl
array set opt [list -jobs [exec nproc] -out $top/build/link]
array set opt $argv
kit::require mosmodels spiceinit sclef
set out [file normalize $opt(-out)]
set t0 [clock milliseconds]

namespace eval run {
    variable results {}   ;# {role link length corner} -> figures dict
    variable sweep {}     ;# {cell k length} -> {delay energy}
    proc put {key fig v} { variable results; dict set results $key $fig $v }
    proc go {tasks} { lb::runall $tasks $::opt(-jobs) }
    proc task {args} { return [lb::task {*}$args] }

    # --- 1. the sweep ---------------------------------------------------------------------------
    proc sweep_tasks {} {
        set T {}
        set corner [lindex [dict keys $link::corners] 0]
        foreach len $wire::lengths { foreach cell $link::repeaters { foreach k $link::segments {
            set lk [lb::kitline $cell $k $len $corner]
            set tag sweep/$len/${cell}_x$k
            lappend T [task $lk $corner [list step $link::hold] {} $tag/step [list run::swept_step $lk $corner $tag]]
        }}}
        return $T
    }
    proc swept_step {lk corner tag r} {
        variable sweep
        dict set sweep [list [dict get $lk cell] [dict get $lk k] [dict get $lk length]] delay [dict get $r delay mean]
        return [list [task $lk $corner [list prbs [expr {1.0 / $link::rate}]] {} $tag/prbs [list run::swept_prbs $lk]]]
    }
    proc swept_prbs {lk r} {
        variable sweep
        set key [list [dict get $lk cell] [dict get $lk k] [dict get $lk length]]
        dict set sweep $key energy [dict get $r energy]
        dict set sweep $key ok [dict get $r ok]
        return {}
    }
    # per length: the least delay and the least energy x delay (of those receiving every bit)
    proc choose {} {
        variable sweep
        set chosen {}
        foreach len $wire::lengths {
            set best {}
            dict for {key v} $sweep {
                lassign $key cell k l
                if {$l != $len || ![dict get $v ok]} continue
                set d [dict get $v delay]; set edp [expr {$d * [dict get $v energy]}]
                if {![dict exists $best least_delay] || $d < [lindex [dict get $best least_delay] 2]} { dict set best least_delay [list $cell $k $d] }
                if {![dict exists $best least_edp] || $edp < [lindex [dict get $best least_edp] 2]} { dict set best least_edp [list $cell $k $edp] }
            }
            dict for {role x} $best { dict set chosen [list $role $len] [lrange $x 0 1] }
        }
        return $chosen
    }

    # --- 3. the figures of a chosen line at a corner -----------------------------------------------
    proc figure_tasks {role cell k len corner} {
        set lk [lb::kitline $cell $k $len $corner]
        set tag $role/$len/$corner
        set key [list $role [dict get $lk name] $len $corner]
        variable results
        dict set results $key area [dict get $lk area]
        return [list [task $lk $corner [list step $link::hold] {} $tag/step [list run::fig_step $key]] \
            [task $lk $corner [list prbs [expr {1.0 / $link::rate}]] {} $tag/prbs [list run::fig_prbs $key]] \
            {*}[lb::bisect $lk $corner $tag run::put $key]]
    }
    proc fig_step {key r} {
        variable results
        dict for {e v} [dict get $r delay] { dict set results $key delay_$e $v }
        return {}
    }
    proc fig_prbs {key r} {
        variable results
        # a line that loses bits at this rate is reported so (rate_ok 0), with what it draws
        dict set results $key rate_ok [dict get $r ok]
        dict set results $key delay_prbs_median [dict get $r median]
        dict set results $key delay_prbs_worst [dict get $r worst]
        dict set results $key energy_rate [dict get $r energy]
        return {}
    }
    # --- 4. convergence: sections per mm x2, time step / 2 ---------------------------------------
    proc converge_tasks {cell k len} {
        set corner [lindex [dict keys $link::corners] 0]
        set T {}
        foreach {tag lopts bopts} [list base {} {} fine [list -sections [expr {2 * $wire::sections}]] \
                [list -tmax [expr {$link::tmax / 2.0}] -per_bit [expr {2 * $link::per_bit}]]] {
            set lk [lb::kitline $cell $k $len $corner {*}$lopts]
            lappend T [task $lk $corner [list step $link::hold] $bopts converge/$tag/step [list run::conv $tag step]] \
                [task $lk $corner [list prbs [expr {1.0 / $link::rate}]] $bopts converge/$tag/prbs [list run::conv $tag prbs]]
        }
        return $T
    }
    variable conv {}
    proc conv {tag kind r} {
        variable conv
        if {$kind eq "step"} { dict set conv $tag delay [dict get $r delay mean] } else {
            dict set conv $tag energy [dict get $r energy]; dict set conv $tag median [dict get $r median]
        }
        return {}
    }
}

file mkdir $out
set lb::rundir $out/runs
run::go [run::sweep_tasks]
set chosen [run::choose]
puts "sweep: [dict size $run::sweep] configurations in [expr {([clock milliseconds] - $t0) / 1000}] s; chosen: $chosen"
set T {}
dict for {rl cfg} $chosen {
    lassign $rl role len; lassign $cfg cell k
    foreach corner [dict keys $link::corners] { lappend T {*}[run::figure_tasks $role $cell $k $len $corner] }
}
set ld [dict get $chosen [list least_delay [lindex $wire::lengths end]]]
lappend T {*}[run::converge_tasks {*}$ld [lindex $wire::lengths end]]
run::go $T
set secs [expr {([clock milliseconds] - $t0) / 1000}]
puts "[set lb::runs] ngspice runs on $opt(-jobs) jobs in $secs s"

# --- results.tsv and link.md ---------------------------------------------------------------------
set f [open $out/link-results.tsv w]
puts $f "# vireo-link link bench results (link/run.tcl): ns, pJ per bit, Gb/s, um2\n# run: $lb::runs ngspice runs in $secs s on $opt(-jobs) jobs\nrole\tlink\tlength_um\tcorner\tfigure\tvalue"
lb::rows $f $run::results
dict for {key v} $run::sweep {
    lassign $key cell k len
    dict for {fig x} $v { puts $f [join [list sweep "$cell x $k" $len [lindex [dict keys $link::corners] 0] [dict get {delay delay_mean energy energy_rate ok rate_ok} $fig] [format %.6g $x]] \t] }
}
dict for {tag v} $run::conv {
    dict for {fig x} $v { puts $f [join [list convergence_$tag "[join $ld { x }]" [lindex $wire::lengths end] [lindex [dict keys $link::corners] 0] $fig [format %.6g $x]] \t] }
}
close $f
source $top/link/report.tcl
report::write $out/link-results.tsv "" $out/link.md
puts "wrote $out/link-results.tsv, $out/link.md"
