# The link report (docs/reports/link.md) from the bench's results files: the kit's repeated line
# (link/run.tcl: link-results.tsv) and, when given, the current-mode link (link/cms_run.tcl:
# link-cms-results.tsv): the wire and where its r and c come from, the chosen configurations, one
# table per length (configuration x corner, the current-mode link's rows among them), the
# convergence check, then the current-mode link's levels, currents and ratios to the kit's lines.
# Every number is read from the results files.  Sourced by link/run.tcl and the link tests after
# link/bench.tcl; run alone, it re-writes the report from the committed results (`make link-cms`):
#   tclsh link/report.tcl [-kit TSV] [-cms TSV] [-out MD]      (-cms "": the kit's line alone)
namespace eval report {
    # rows of a results file: list of dicts, one key per column (length_um as length); defaults give
    # the columns a file has not (the current-mode file: role and link)
    proc rows {file {defaults {}}} {
        set f [open $file]; set lines [split [string trim [read $f]] \n]; close $f
        set lines [lsearch -all -inline -not -regexp $lines {^#}]
        set cols [lmap c [split [lindex $lines 0] \t] {expr {$c eq "length_um" ? "length" : $c}}]
        return [lmap l [lrange $lines 1 end] {
            set r $defaults
            foreach c $cols v [split $l \t] { dict set r $c $v }
            set r
        }]
    }
    # the `# key: text' lines of a results file's head
    proc header {file} {
        set f [open $file]; set t [read $f]; close $f
        set h {}
        foreach {- k v} [regexp -all -inline -line {^# (\w+): (.*)$} $t] { dict set h $k $v }
        return $h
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
    # the kit's line of a role (least_delay, least_edp) at a length
    proc chosen {R role len} {
        return [lindex [lsort -unique [lmap r $R {if {[dict get $r role] eq $role && [dict get $r length] == $len} {dict get $r link} else continue}]] 0]
    }
    # a cell's name from its netlist file (vl_rx_1.pex.spice, vl_rx_1.cdl)
    proc cellof {file} { return [lindex [split [file tail $file] .] 0] }
    # the report from the kit line's results (file) and the current-mode link's (cms, or "") into md
    proc write {file cms md} {
        set R [rows $file]
        set kh [header $file]
        set run [expr {[dict exists $kh run] ? [dict get $kh run] : "its run not recorded in [file tail $file]"}]
        set o [open $md.part w]
        if {$cms ne ""} {
            set ch [header $cms]
            set cl "[cellof [dict get $ch driver]] + [cellof [dict get $ch receiver]]"
            lappend R {*}[rows $cms [dict create role cms link $cl]]
            puts $o "# The link bench: the kit's repeated line and the current-mode link on the reference wire\n"
        } else {
            puts $o "# The link bench: the kit's repeated line on the reference wire\n"
        }
        puts $o "Made by `make link` (link/run.tcl, $run); figures as ../shared/notes/LINK-SPEC.md defines them. Machine-readable: [file tail $file].[expr {$cms eq "" ? "" : " The current-mode link: `make link-cms`, [file tail $cms] (its section below)."}]\n"
        puts $o "## The wire\n"
        puts $o [format "%s, %.2f um wide, grounded neighbours at %.2f um on both sides, nothing on Metal2/Metal4: r = %.4f ohm/um at 25 C (%.4f at 125 C), c = %.4f fF/um; %d pi sections per mm. From the kit:\n" \
            $wire::layer $wire::width $wire::space [wire::r 25] [wire::r 125] [wire::c] $wire::sections]
        foreach {k at line} [wire::from] { puts $o "- $k, `$at`: `$line`" }
        puts $o "\nr is the sheet resistance over the width, with the temperature coefficient of the kit's parasitic-resistor model; c is twice (two sides) the coupling plus fringe of the pattern row for a 0.20 um wire at 0.21 um over the substrate. LINK-SPEC.md: 0.440 ohm/um, 3500 ppm/K, 0.265 fF/um.\n"
        puts $o "## The lines\n"
        puts $o "k equal segments, a kit repeater before each, the receiving $link::receiver at the far end, its output on the D input of $link::latch (gate closed, its supply not counted). Input from an ideal source with [ps $link::edge] ps edges. Energy: the link's one supply over one PRBS-7 period, per bit. Area: the LEF areas of the repeaters and the receiver (the kit's cells hold their own taps). Swept at [lindex [dict keys $link::corners] 0]: [join $link::repeaters {, }] x k = [join $link::segments {, }].\n"
        if {$cms ne ""} { puts $o "With each length's lines, the current-mode link's rows (its section below: the weak driver alone; a low-swing link, it does not swing its wire fully, by design).\n" }
        set roles {least_delay "least delay" least_edp "least energy x delay" cms "current-mode, weak driver"}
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
                        if {$ar eq ""} { set ar [value $R $role $lk - - area] }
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
        if {$cms ne ""} { cmslink $o $R $ch $cl [file tail $cms] }
        close $o
        file rename -force $md.part $md
    }

    # The current-mode link's section: what was run, what the weak driver gives, its levels and static
    # currents (DC operating points), its ratios to both of the kit's lines at each length and corner.
    proc cmslink {o R h lk tsv} {
        set corners [dict keys $link::corners]
        set v {apply {{R lk len corner fig} { report::value $R cms $lk $len $corner $fig }}}
        set drv [dict get $h driver]; set rx [dict get $h receiver]
        puts $o "## The current-mode link (issue 7): the weak driver alone\n"
        puts $o "[cellof $drv], the weak driver (after Katoch et al.), at the near end of the reference wire; [cellof $rx] (shorted-inverter termination, inverter amplifier, three output inverters) at the far end, its output on the D input of [lindex [dict get $h latch] 0]: **the kit's latch, until ours exists** (gate closed, its supply not counted). **The transmitter is the weak driver alone; the strong transition driver comes with issue 8.** One counted supply feeds both cells (the driver with its input inverter; the receiver's termination, amplifier and output inverters), so their static current is part of every energy. Input, wire, time step, PRBS and figures are the repeated line's (link/bench.tcl).\n"
        if {[string match *.pex.spice $drv] && [string match *.pex.spice $rx]} {
            puts $o "Netlists: extracted, `$drv` and `$rx` (Magic, devices and coupling capacitance, each cell between two taps: scripts/extract.tcl, `make ext`); the kit's latch extracted from the kit's GDS the same way (link/kitcells.tcl).\n"
        } else {
            puts $o "Netlists: schematics, `$drv` and `$rx` (no parasitics).\n"
        }
        puts $o "Made by link/cms_run.tcl (`make link-cms`): [dict get $h run]. Machine-readable: $tsv.\n"
        # what it gives: the rate it reaches
        set lost {}; set n 0
        foreach len $wire::lengths { foreach c $corners { incr n; if {[{*}$v $R $lk $len $c rate_ok] ne "1"} { lappend lost "[expr {$len / 1000.0}] mm $c" } } }
        set head [expr {[llength $lost] == $n ? "**It does not reach $link::rate Gb/s** at either length or any corner" : [llength $lost] ? "It loses bits at $link::rate Gb/s at [join $lost {, }]" : "It receives every bit at $link::rate Gb/s at every length and corner"}]
        set first [{*}$v $R $lk [lindex $wire::lengths 0] [lindex $corners 0] why_rate]
        set mr [join [lmap len $wire::lengths {string cat "[expr {$len / 1000.0}] mm " [join [lmap c $corners {format %.2f [{*}$v $R $lk $len $c max_rate]}] " / "]}] {; }]
        puts $o "$head[expr {$first eq "" ? "" : " (the first loss at [expr {[lindex $wire::lengths 0] / 1000.0}] mm, [lindex $corners 0]: $first)"}]. The highest rate at which it receives every bit (bisection over $link::rate_lo-$link::rate_hi Gb/s, $link::rate_steps steps), [join $corners { / }]: $mr Gb/s.\n"
        # levels and static currents
        puts $o "### Levels and static currents (DC operating points, input held low / high)\n"
        puts $o "| length | corner | near end low / high (V) | near swing (mV) | far end low / high (V) | far swing (mV) | far centre - termination Vm (mV) | driver I, in 0 / 1 (uA) | receiver I, in 0 / 1 (uA) |"
        puts $o "|---|---|---|---|---|---|---|---|---|"
        foreach len $wire::lengths {
            foreach c $corners {
                foreach k {op0_near op1_near op0_far op1_far op0_idrv op1_idrv op0_irx op1_irx} { set x($k) [{*}$v $R $lk $len $c $k] }
                set vt [{*}$v $R $lk - $c rx_vterm]
                puts $o [format "| %.1f mm | %s | %.3f / %.3f | %.0f | %.3f / %.3f | %.0f | %+.1f | %.2f / %.2f | %.2f / %.2f |" [expr {$len / 1000.0}] $c \
                    $x(op0_near) $x(op1_near) [expr {1e3 * ($x(op1_near) - $x(op0_near))}] $x(op0_far) $x(op1_far) [expr {1e3 * ($x(op1_far) - $x(op0_far))}] \
                    [expr {1e3 * (($x(op0_far) + $x(op1_far)) / 2 - $vt)}] [expr {1e6 * $x(op0_idrv)}] [expr {1e6 * $x(op1_idrv)}] [expr {1e6 * $x(op0_irx)}] [expr {1e6 * $x(op1_irx)}]]
            }
        }
        puts $o "\nWith the input low the line current flows from the receiver's supply through its termination and the wire into the driver's pull-down, so it is counted in the receiver's current; with the input high, in the driver's. The receiver alone, its input left to itself (every stage at its Vm: its largest static current), termination Vm and current: [join [lmap c $corners {format "%s %.4f V, %.1f uA" $c [{*}$v $R $lk - $c rx_vterm] [expr {1e6 * [{*}$v $R $lk - $c rx_irest]}]}] {; }].\n"
        # ratios to the kit's two lines
        puts $o "### Against the repeated line\n"
        set roles {least_delay least_edp}
        set cfg [join [lmap len $wire::lengths {string cat "[expr {$len / 1000.0}] mm: " [join [lmap role $roles {chosen $R $role $len}] " and "]}] {; }]
        puts $o "Current-mode / repeated line, at the same length and corner; LD: the least-delay line, EDP: the least energy x delay line ($cfg). Delay: the step's mean. Area: [cellof $drv] [format %.2f [{*}$v $R $lk - - area_[cellof $drv]]] + [cellof $rx] [format %.2f [{*}$v $R $lk - - area_[cellof $rx]]] + taps [format %.2f [{*}$v $R $lk - - area_taps]] = [format %.2f [{*}$v $R $lk - - area]] um2 (LEF; taps at one per $link::tap_pitch um of row), against the repeaters' and the receiver's LEF areas.\n"
        puts $o "| length | corner | delay / LD | delay / EDP | energy at $link::rate Gb/s / LD | energy / EDP | max rate / LD | max rate / EDP | area / LD | area / EDP |"
        puts $o "|---|---|---|---|---|---|---|---|---|---|"
        # (not through expr's ?: , which would turn 0.50 back into 0.5)
        set ratio {apply {{a b} { if {$a eq "" || $b eq "" || $b == 0} { return - }; format %.2f [expr {$a / $b}] }}}
        foreach len $wire::lengths {
            foreach c $corners {
                set row [list "[expr {$len / 1000.0}] mm" $c]
                set kl [lmap role $roles {chosen $R $role $len}]
                foreach fig {delay_mean energy_rate max_rate area} {
                    set a [expr {$fig eq "area" ? [{*}$v $R $lk - - area] : [{*}$v $R $lk $len $c $fig]}]
                    foreach role $roles k $kl {
                        set q [{*}$ratio $a [value $R $role $k $len $c $fig]]
                        # energy where bits are lost: marked, (c) the current-mode link, (k) the kit's line
                        if {$fig eq "energy_rate"} {
                            set m [concat [expr {[{*}$v $R $lk $len $c rate_ok] eq "0" ? "c" : ""}] [expr {[value $R $role $k $len $c rate_ok] eq "0" ? "k" : ""}]]
                            if {[llength $m]} { append q " ([join $m {, }])" }
                        }
                        lappend row $q
                    }
                }
                puts $o "| [join $row { | }] |"
            }
        }
        puts $o "\nEnergy at $link::rate Gb/s marked (c): the current-mode link loses bits there; (k): the repeated line does. It is then what the link draws at that rate, not a working link's figure.\n"
        # convergence (the longest wire, typical)
        set len [lindex $wire::lengths end]; set c [lindex $corners 0]
        set cv {}
        foreach {fig name} {delay "step delay" energy "energy at the PRBS rate" median "PRBS median"} {
            set a [{*}$v $R $lk $len $c conv_base_$fig]; set f [{*}$v $R $lk $len $c conv_fine_$fig]
            if {$a ne "" && $f ne "" && $a != 0} { lappend cv [format "%s %+.3f %%" $name [expr {100.0 * ($f - $a) / $a}]] }
        }
        if {[llength $cv]} { puts $o "Convergence ([expr {$len / 1000.0}] mm, $c): twice the sections per mm ([expr {2 * $wire::sections}]) and half the largest time step: [join $cv {, }].\n" }
    }
}

# run alone: the report from the committed results
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    source [file dirname [file normalize [info script]]]/bench.tcl
    array set opt [list -kit $top/docs/reports/link-results.tsv -cms $top/docs/reports/link-cms-results.tsv -out $top/docs/reports/link.md]
    array set opt $argv
    kit::require mosmodels
    report::write $opt(-kit) $opt(-cms) $opt(-out)
    puts "wrote $opt(-out)"
}
