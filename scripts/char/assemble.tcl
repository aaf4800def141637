# The characterizer's assembly (scripts/characterize.tcl sources this): a cell's results at a corner
# into the dict written to <out>/<corner>/<cell>.tcl (Liberty units: ns, pF, pJ, pW).
namespace eval char {
    proc assemble {cell corner done} {
        set fn [func $cell]
        lassign [grid $cell] slews loads
        lassign [dict get $kit::corners $corner] model vdd temp
        set d [dict create cell $cell corner $corner model $model vdd $vdd temp $temp \
            units {time ns cap pF energy pJ leakage pW} slews $slews loads $loads \
            inputs [dict get $fn inputs] outputs [dict get $fn outputs] assign [dict get $fn assign]]
        # leakage: VDD's static current at each input state (pW), and the average over the states
        # (a current-mode cell's is its bias current: docs/cms-liberty.md)
        set m [dict get $done [list $cell $corner leak]]
        set leak {}; set s 0; set istat {}
        foreach st [states $fn] k [lsearch -all [states $fn] *] {
            set i [expr {-[dict get $m i(vdd$k)]}]
            dict set istat [when $st] [list $i [dict get $m i(vss$k)]]
            lappend leak [when $st] [fmt [expr {$vdd * $i * 1e12}]]
            set s [expr {$s + $vdd * $i * 1e12}]
        }
        dict set d leakage $leak
        dict set d leakage_avg [fmt [expr {$s / [llength [states $fn]]}]]
        set cm [cms $cell]
        if {[llength $cm]} { dict set d cms [dict merge $cm [list vm [fmt [dict get $m v(vm)]]]] }
        set arcs {}; set cin {}
        foreach arc [arcs $fn] {
            set from [dict get $arc from]; set to [dict get $arc to]
            set T {}
            foreach i [lsearch -all $slews *] {
                foreach k [lsearch -all $loads *] {
                    set r [pointdone $done [list $cell $corner $from $to $i $k]]
                    foreach e {r f} {
                        set x [dict get $r $e]
                        set oe [dict get $x out]
                        dict lappend T cell_$oe.$i [fmt [dict get $x delay]]
                        dict lappend T ${oe}_transition.$i [fmt [dict get $x trans]]
                        # static current of the state the edge ends in
                        set fin [dict merge [dict get $arc side] [list $from [expr {$e eq "r"}]]]
                        set st {}; foreach q [dict get $fn inputs] { lappend st $q [dict get $fin $q] }
                        set ist [dict get $istat [when $st]]
                        dict lappend T ${oe}_power.$i [fmt [energy $x $vdd $ist]]
                        # input capacitance, the kit's definition: the charge into the input from the
                        # start of its edge to its 50 % crossing, over VDD/2
                        dict lappend cin $from.[expr {$e eq "r" ? "rise" : "fall"}] [expr {abs([dict get $x qcap]) / ($vdd / 2.0) * 1e12}]
                    }
                }
            }
            set a [dict create from $from to $to sense [dict get $arc sense] side [dict get $arc side]]
            foreach t {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
                dict set a $t [lmap i [lsearch -all $slews *] {dict get $T $t.$i}]
            }
            lappend arcs $a
        }
        dict set d arcs $arcs
        # input capacitance per input edge: averaged over the table, its range kept; a line input's:
        # its small-signal capacitance at Vm (from the AC current: i = -j 2 pi f C for 1 V)
        set pins {}
        foreach p [dict get $fn inputs] {
            if {[llength $cm] && [dict get $cm line] eq $p} {
                variable capfreq
                set c [fmt [expr {-[dict get $m imag(i(vc))] / (2 * acos(-1) * $capfreq) * 1e12}]]
                dict set pins $p [dict create rise_cap $c fall_cap $c line 1]
                continue
            }
            foreach e {rise fall} {
                set v [dict get $cin $p.$e]
                set s 0; foreach x $v { set s [expr {$s + $x}] }
                dict set pins $p ${e}_cap [fmt [expr {$s / [llength $v]}]]
                dict set pins $p ${e}_range [list [fmt [tcl::mathfunc::min {*}$v]] [fmt [tcl::mathfunc::max {*}$v]]]
                # per table point (slew rows, load columns), for the convergence test
                set n [llength $loads]
                dict set pins $p ${e}_table [lmap i [lsearch -all $slews *] {lmap x [lrange $v [expr {$i * $n}] [expr {$i * $n + $n - 1}]] {fmt $x}}]
            }
        }
        dict set d pins $pins
        return $d
    }
}
