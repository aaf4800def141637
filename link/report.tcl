# The link report (docs/reports/link.md) from the bench's results file: the wire and where its r and
# c come from, the chosen configurations, one table per length (configuration x corner), the
# convergence check.  Sourced by link/run.tcl after tech/wire.tcl and link/wire.tcl.
namespace eval report {
    # rows of a results file: list of dicts role link length corner figure value
    proc rows {file} {
        set f [open $file]; set lines [split [string trim [read $f]] \n]; close $f
        set R {}
        foreach l [lrange [lsearch -all -inline -not -regexp $lines {^#}] 1 end] {
            lassign [split $l \t] role lk len corner fig v
            lappend R [dict create role $role link $lk length $len corner $corner figure $fig value $v]
        }
        return $R
    }
    proc value {R role lk len corner fig} {
        foreach r $R {
            if {[dict get $r role] eq $role && [dict get $r link] eq $lk && [dict get $r length] == $len
                && [dict get $r corner] eq $corner && [dict get $r figure] eq $fig} { return [dict get $r value] }
        }
        return ""
    }
    proc ps {x} { return [expr {$x eq "" ? "-" : [format %.0f [expr {1000 * $x}]]}] }
    proc f3 {x} { return [expr {$x eq "" ? "-" : [format %.3f $x]}] }
    proc write {file md info} {
        set R [rows $file]
        set o [open $md w]
        puts $o "# The link bench: the kit's repeated line on the reference wire\n"
        puts $o "Made by `make link` (link/run.tcl, [dict get $info runs] ngspice runs in [dict get $info seconds] s on [dict get $info jobs] jobs); figures as ../shared/notes/LINK-SPEC.md defines them. Machine-readable: [file tail $file].\n"
        puts $o "## The wire\n"
        puts $o [format "%s, %.2f um wide, grounded neighbours at %.2f um on both sides, nothing on Metal2/Metal4: r = %.4f ohm/um at 25 C (%.4f at 125 C), c = %.4f fF/um; %d pi sections per mm. From the kit:\n" \
            $wire::layer $wire::width $wire::space [wire::r 25] [wire::r 125] [wire::c] $wire::sections]
        foreach {k at line} [wire::from] { puts $o "- $k, `$at`: `$line`" }
        puts $o "\nr is the sheet resistance over the width, with the temperature coefficient of the kit's parasitic-resistor model; c is twice (two sides) the coupling plus fringe of the pattern row for a 0.20 um wire at 0.21 um over the substrate. LINK-SPEC.md: 0.440 ohm/um, 3500 ppm/K, 0.265 fF/um.\n"
        puts $o "## The lines\n"
        puts $o "k equal segments, a kit repeater before each, the receiving $link::receiver at the far end, its output on the D input of $link::latch (gate closed, its supply not counted). Input from an ideal source with [ps $link::edge] ps edges. Energy: the link's one supply over one PRBS-7 period, per bit. Area: the LEF areas of the repeaters and the receiver (the kit's cells hold their own taps). Swept at [lindex [dict keys $link::corners] 0]: [join $link::repeaters {, }] x k = [join $link::segments {, }].\n"
        set roles {least_delay "least delay" least_edp "least energy x delay"}
        foreach len $wire::lengths {
            puts $o "### [expr {$len / 1000.0}] mm\n"
            puts $o "| configuration | corner | delay rise / fall / mean (ps) | PRBS median (ps) | energy at $link::rate Gb/s (pJ/bit) | max rate (Gb/s) | eye at max (ps) | energy at max (pJ/bit) | area (um2) |"
            puts $o "|---|---|---|---|---|---|---|---|---|"
            foreach {role rname} $roles {
                set lks [lsort -unique [lmap r $R {if {[dict get $r role] eq $role && [dict get $r length] == $len} {dict get $r link} else continue}]]
                foreach lk $lks {
                    foreach corner [dict keys $link::corners] {
                        set v [lmap f {delay_rise delay_fall delay_mean delay_prbs_median energy_rate rate_ok max_rate eye energy_max area} {value $R $role $lk $len $corner $f}]
                        lassign $v dr df dm pm er ok mr ey em ar
                        # a line that loses bits at the reported rate: its PRBS figures are marked
                        set lost [expr {$ok eq "0" ? " (bits lost)" : ""}]
                        set mr [expr {$mr eq "" ? "-" : $mr == 0 ? "< $link::rate_lo" : [format %.2f $mr]}]
                        puts $o "| $rname: $lk | $corner | [ps $dr] / [ps $df] / [ps $dm] | [expr {$ok eq "0" ? "-" : [ps $pm]}]$lost | [f3 $er]$lost | $mr | [ps $ey] | [f3 $em] | [expr {$ar eq "" ? "-" : [format %.1f $ar]}] |"
                    }
                }
            }
            # the wire's own full-swing energy per bit: rising transitions per bit x C x VDD^2
            lassign [lb::rising] up nb
            set C [expr {[wire::c] * $len * 1e-3}]
            set vs [lsort -unique -real [lmap {c v} $link::corners {lindex $v 1}]]
            puts $o "\nThe wire's own full-swing charging energy, $up/$nb x C x VDD^2 with C = [format %.3f $C] pF: [join [lmap v $vs {format "%.3f pJ/bit at %.2f V" [expr {$up / double($nb) * $C * $v * $v}] $v}] {, }]. A line drawing less does not swing its wire fully at that rate (its receiver still resolves every bit where not marked).\n"
        }
        # the repeater of the chosen lines against the largest of the sweep
        set big [lindex [lsort -dictionary [lsearch -all -inline $link::repeaters *_inv_*]] end]
        set used [lsort -unique [lmap r $R {if {[dict get $r role] in {least_delay least_edp}} {lindex [dict get $r link] 0} else continue}]]
        if {$big in $used} { puts $o "$big, the kit's largest inverter and the top of the sweep, is in the chosen lines: a larger repeater might do better still, and the kit has none.\n" }
        # the sweep: the five fastest and the five of least energy x delay, per length (of the lines
        # that receive every bit at link::rate)
        set sw [lmap r $R {if {[dict get $r role] eq "sweep"} {set r} else continue}]
        if {[llength $sw]} {
            set corner [dict get [lindex $sw 0] corner]
            puts $o "## The sweep ($corner)\n"
            foreach len $wire::lengths {
                set S {}; set lost 0
                foreach lk [lsort -unique [lmap r $sw {if {[dict get $r length] == $len} {dict get $r link} else continue}]] {
                    set d [value $R sweep $lk $len $corner delay_mean]; set e [value $R sweep $lk $len $corner energy_rate]
                    if {[value $R sweep $lk $len $corner rate_ok] != 1} { incr lost; continue }
                    lappend S [list $lk $d $e]
                }
                set fast [lrange [lsort -real -index 1 $S] 0 4]
                set edp [lrange [lsort -real -command {apply {{a b} { expr {[lindex $a 1] * [lindex $a 2] < [lindex $b 1] * [lindex $b 2] ? -1 : 1} }}} $S] 0 4]
                set show {apply {{L} { join [lmap x $L {format "%s %.0f ps %.3f pJ" [lindex $x 0] [expr {1000 * [lindex $x 1]}] [lindex $x 2]}] {; } }}}
                puts $o "[expr {$len / 1000.0}] mm: [expr {[llength $S] + $lost}] configurations, $lost of them losing bits at $link::rate Gb/s (left out). The fastest: [{*}$show $fast]. Least energy x delay: [{*}$show $edp].\n"
            }
        }
        set b [lsearch -all -inline -regexp [lmap r $R {if {[string match convergence_* [dict get $r role]]} {set r} else continue}] .]
        if {[llength $b]} {
            set lk [dict get [lindex $b 0] link]; set len [dict get [lindex $b 0] length]; set c [dict get [lindex $b 0] corner]
            puts $o "## Convergence\n"
            puts $o "$lk at [expr {$len / 1000.0}] mm, $c: with twice the sections per mm ([expr {2 * $wire::sections}]) and half the largest time step ([ps [expr {$link::tmax / 2.0}]] ps, T/[expr {2 * $link::per_bit}]):\n"
            puts $o "| figure | base | fine | change |\n|---|---|---|---|"
            foreach fig {delay median energy} {
                set a [value $R convergence_base $lk $len $c $fig]; set f [value $R convergence_fine $lk $len $c $fig]
                if {$a eq "" || $f eq ""} continue
                puts $o [format "| %s | %.6g | %.6g | %+.3f %% |" $fig $a $f [expr {100.0 * ($f - $a) / $a}]]
            }
            puts $o ""
        }
        close $o
    }
}
