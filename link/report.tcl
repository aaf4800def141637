# The link report (docs/reports/link.md) from the bench's results files: the kit's repeated line
# (link/run.tcl: link-results.tsv) and, when given, the current-mode links (link/cms_run.tcl, one
# results file each: link-cms-results.tsv, the weak driver alone; link-tx-results.tsv, the
# transmitter, weak + strong driver on one line): the wire and where its r and c come from, the
# chosen configurations, one table per length (configuration x corner, the current-mode links' rows
# among them), the convergence check, then a section per current-mode link: its levels, currents
# and ratios to the kit's lines; for a transmitter (several drivers) also its data-dependent delay
# and issue 8's targets.  Every number is read from the results files.  Sourced by link/run.tcl and
# the link tests after link/bench.tcl; run alone, it re-writes the report from the committed results
# (`make link-cms`):
#   tclsh link/report.tcl [-kit TSV] [-cms "TSV ..."] [-out MD]      (-cms "": the kit's line alone)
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
    # the drivers a current-mode results file names, in order (a `# driver:' line each)
    proc drivers {file} {
        set f [open $file]; set t [read $f]; close $f
        return [lmap {- v} [regexp -all -inline -line {^# driver: (.*)$} $t] {set v}]
    }
    # issue 8's targets for the transmitter: the 6 mm link at the typical corner against the least-delay
    # repeated line: figure {at-most|at-least ratio what}; area against the repeaters' alone
    variable targets {
        energy_rate {at-most 0.155 "energy per bit at RATE"}
        delay_mean  {at-most 0.6   "delay (the step's mean)"}
        max_rate    {at-least 0.9  "maximum rate"}
        area        {at-most 0.1   "TX + RX area"}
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
    # the report from the kit line's results (file) and the current-mode links' (cms: a list of results
    # files, or "") into md
    proc write {file cms md} {
        set R [rows $file]
        set kh [header $file]
        set run [expr {[dict exists $kh run] ? [dict get $kh run] : "its run not recorded in [file tail $file]"}]
        # each current-mode file: its rows under a role of its own (cms, cms2, ...), its link named by
        # its cells; several drivers make it a transmitter
        set CM {}; set i 0
        foreach c $cms {
            set ch [header $c]; set ds [drivers $c]
            set role [expr {[incr i] == 1 ? "cms" : "cms$i"}]
            set cl "[join [lmap d $ds {cellof $d}] { + }] + [cellof [dict get $ch receiver]]"
            lappend R {*}[rows $c [dict create role $role link $cl]]
            set tx [expr {[llength $ds] > 1}]
            lappend CM [dict create file $c header $ch drivers $ds role $role link $cl tx $tx \
                label [expr {$tx ? "current-mode, transmitter" : "current-mode, weak driver"}] \
                what [expr {$tx ? "the transmitter, [join [lmap d $ds {cellof $d}] { + }] on one line" : "the weak driver alone"}]]
        }
        set n [llength $CM]
        set o [open $md.part w]
        if {$n} {
            puts $o "# The link bench: the kit's repeated line and the current-mode link[expr {$n > 1 ? "s" : ""}] on the reference wire\n"
        } else {
            puts $o "# The link bench: the kit's repeated line on the reference wire\n"
        }
        set tsvs [join [lmap c $CM {file tail [dict get $c file]}] " and "]
        puts $o "Made by `make link` (link/run.tcl, $run); figures as ../shared/notes/LINK-SPEC.md defines them. Machine-readable: [file tail $file].[expr {!$n ? "" : $n == 1 ? " The current-mode link: `make link-cms`, $tsvs (its section below)." : " The current-mode links: `make link-cms`, $tsvs (their sections below)."}]\n"
        # (a statement of what CI holds, in the preamble so that it covers every section: tests/stage1/doc_figures.tcl)
        puts $o "CI holds the figures of this report: tests/stage1/link_cms_reduced.tcl requires this file to be what link/report.tcl writes from the three results files, and tests/stage1/link_independent.tcl sets every figure of those files against an independent bench, tests/linkcheck.tcl (decks, wire, PRBS source, bit judge and energy integral of its own: no code of link/), within the tolerances it states: each line and link of this report at both lengths and every corner (its step delays, PRBS delays, energies, eyes, levels and currents, and its maximum rate, held by a run there that receives every bit and one 10 % above it that does not), the sweep's configurations printed below, the convergence rows, and the areas (from the LEF files). The wire's r and c are what link/wire.tcl works out from the kit's files, which the report is regenerated with (a test of the wire holds them within 2 % of LINK-SPEC's). CI does not hold: the sweep's other configurations, so the count of those losing bits and which line is least over the whole sweep rest on `make link` alone (CI holds the chosen lines least among the configurations it measures); the text of why a link loses bits; the run's count and time above.\n"
        puts $o "## The wire\n"
        puts $o [format "%s, %.2f um wide, grounded neighbours at %.2f um on both sides, nothing on Metal2/Metal4: r = %.4f ohm/um at 25 C (%.4f at 125 C), c = %.4f fF/um; %d pi sections per mm. From the kit:\n" \
            $wire::layer $wire::width $wire::space [wire::r 25] [wire::r 125] [wire::c] $wire::sections]
        foreach {k at line} [wire::from] { puts $o "- $k, `$at`: `$line`" }
        puts $o "\nr is the sheet resistance over the width, with the temperature coefficient of the kit's parasitic-resistor model; c is twice (two sides) the coupling plus fringe of the pattern row for a 0.20 um wire at 0.21 um over the substrate. LINK-SPEC.md: 0.440 ohm/um, 3500 ppm/K, 0.265 fF/um.\n"
        puts $o "## The lines\n"
        puts $o "k equal segments, a kit repeater before each, the receiving $link::receiver at the far end, its output on the D input of $link::latch (gate closed, its supply not counted). Input from an ideal source with [ps $link::edge] ps edges. Energy: the link's one supply over one PRBS-7 period, per bit. Area: the LEF areas of the repeaters and the receiver (the kit's cells hold their own taps). Swept at [lindex [dict keys $link::corners] 0]: [join $link::repeaters {, }] x k = [join $link::segments {, }].\n"
        if {$n == 1} { puts $o "With each length's lines, the current-mode link's rows (its section below: [dict get [lindex $CM 0] what]; a low-swing link, it does not swing its wire fully, by design).\n" }
        if {$n > 1} { puts $o "With each length's lines, the current-mode links' rows (their sections below: [join [lmap c $CM {dict get $c what}] {, and }]; low-swing links, they do not swing their wire fully, by design).\n" }
        set roles {least_delay "least delay" least_edp "least energy x delay"}
        foreach c $CM { lappend roles [dict get $c role] [dict get $c label] }
        # the data-dependent delay beside the step delay, once a transmitter's results are given
        set dd [expr {[lsearch -exact [lmap c $CM {dict get $c tx}] 1] >= 0}]
        foreach len $wire::lengths {
            puts $o "### [expr {$len / 1000.0}] mm\n"
            puts $o "| configuration | corner | delay rise / fall / mean (ps) |[expr {$dd ? " PRBS worst - step mean (ps) |" : ""}] PRBS median (ps) | energy at $link::rate Gb/s (pJ/bit) | max rate (Gb/s) | eye at max (ps) | energy at max (pJ/bit) | area (um2) |"
            puts $o "|---|---|---|---|---|---|---|---|---|[expr {$dd ? "---|" : ""}]"
            foreach {role rname} $roles {
                set lks [lsort -unique [lmap r $R {if {[dict get $r role] eq $role && [dict get $r length] == $len} {dict get $r link} else continue}]]
                foreach lk $lks {
                    foreach corner [dict keys $link::corners] {
                        set v [lmap f {delay_rise delay_fall delay_mean delay_prbs_median energy_rate rate_ok max_rate eye energy_max area delay_prbs_worst} {value $R $role $lk $len $corner $f}]
                        lassign $v dr df dm pm er ok mr ey em ar pw
                        if {$ar eq ""} { set ar [value $R $role $lk - - area] }
                        # a line that loses bits at the reported rate: its PRBS figures are marked
                        set lost [expr {$ok eq "0" ? " (bits lost)" : ""}]
                        set mr [expr {$mr eq "" ? "-" : $mr == 0 ? "< $link::rate_lo" : [format %.2f $mr]}]
                        # (the worst PRBS delay against the step's mean: where every bit was received)
                        set ddd [expr {!$dd ? "" : $ok eq "1" && $pw ne "" && $dm ne "" ? " [ps [expr {$pw - $dm}]] |" : " - |"}]
                        puts $o "| $rname: $lk | $corner | [ps $dr] / [ps $df] / [ps $dm] |$ddd [expr {$ok eq "0" ? "-" : [ps $pm]}]$lost | [f3 $er]$lost | $mr | [ps $ey] | [f3 $em] | [expr {$ar eq "" ? "-" : [format %.1f $ar]}] |"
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
        # a section per current-mode link: the weak driver's, then the transmitter's
        set txs [lmap c $CM {if {[dict get $c tx]} {dict get $c link} else continue}]
        foreach c $CM {
            if {[dict get $c tx]} {
                txlink $o $R $c
            } else {
                cmslink $o $R [dict get $c header] [dict get $c link] [file tail [dict get $c file]] [dict get $c role] $txs
            }
        }
        close $o
        file rename -force $md.part $md
    }

    # The current-mode link's section: what was run, what the weak driver gives, its levels and static
    # currents (DC operating points), its ratios to both of the kit's lines at each length and corner.
    # role: its rows' role in R; txs: the transmitters (links) with sections of their own, or none
    proc cmslink {o R h lk tsv {role cms} {txs {}}} {
        set corners [dict keys $link::corners]
        set v [list apply {{role R lk len corner fig} { report::value $R $role $lk $len $corner $fig }} $role]
        set drv [dict get $h driver]; set rx [dict get $h receiver]
        puts $o "## The current-mode link (issue 7): the weak driver alone\n"
        set strong [expr {[llength $txs] ? "**Here the transmitter is the weak driver alone; with the strong transition driver (issue 8) it has its own section below ([join $txs {, }]).**" : "**The transmitter is the weak driver alone; the strong transition driver comes with issue 8.**"}]
        puts $o "[cellof $drv], the weak driver (after Katoch et al.), at the near end of the reference wire; [cellof $rx] (shorted-inverter termination, inverter amplifier, three output inverters) at the far end, its output on the D input of [lindex [dict get $h latch] 0]: **the kit's latch, until ours exists** (gate closed, its supply not counted). $strong One counted supply feeds both cells (the driver with its input inverter; the receiver's termination, amplifier and output inverters), so their static current is part of every energy. Input, wire, time step, PRBS and figures are the repeated line's (link/bench.tcl).\n"
        netlists $o [list $drv $rx] $h $tsv
        # what it gives: the rate it reaches
        puts $o [reaches $R $role $lk]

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
        ratios $o $R $role $lk [list $drv $rx]
        converged $o $R $role $lk
    }

    # What a current-mode link reaches: the paragraph on its rate at link::rate and its maximum rate.
    proc reaches {R role lk} {
        set corners [dict keys $link::corners]
        set lost {}; set n 0
        foreach len $wire::lengths { foreach c $corners { incr n; if {[value $R $role $lk $len $c rate_ok] ne "1"} { lappend lost "[expr {$len / 1000.0}] mm $c" } } }
        set head [expr {[llength $lost] == $n ? "**It does not reach $link::rate Gb/s** at either length or any corner" : [llength $lost] ? "It loses bits at $link::rate Gb/s at [join $lost {, }]" : "It receives every bit at $link::rate Gb/s at every length and corner"}]
        set first [value $R $role $lk [lindex $wire::lengths 0] [lindex $corners 0] why_rate]
        set mr [join [lmap len $wire::lengths {string cat "[expr {$len / 1000.0}] mm " [join [lmap c $corners {format %.2f [value $R $role $lk $len $c max_rate]}] " / "]}] {; }]
        return "$head[expr {$first eq "" ? "" : " (the first loss at [expr {[lindex $wire::lengths 0] / 1000.0}] mm, [lindex $corners 0]: $first)"}]. The highest rate at which it receives every bit (bisection over $link::rate_lo-$link::rate_hi Gb/s, $link::rate_steps steps), [join $corners { / }]: $mr Gb/s.\n"
    }

    # A current-mode section's netlists (files: drivers, then the receiver; a schematic stands out) and
    # what made it (h: the results file's header, tsv: its name).
    proc netlists {o files h tsv} {
        set sch [lmap f $files {if {![string match *.pex.spice $f]} {cellof $f} else continue}]
        if {![llength $sch]} {
            puts $o "Netlists: extracted, [join [lmap f $files {string cat `$f`}] {, }] (Magic, devices and coupling capacitance, each cell between two taps: scripts/extract.tcl, `make ext`); the kit's latch extracted from the kit's GDS the same way (link/kitcells.tcl).\n"
        } else {
            set kinds [lmap f $files {string cat "[cellof $f] [expr {[string match *.pex.spice $f] ? "extracted" : "**schematic** (CDL, no parasitics)"}], `$f`"}]
            puts $o "Netlists: [join $kinds {; }]; the kit's latch extracted from the kit's GDS (link/kitcells.tcl). **[join $sch {, }]: schematic: these are not the layout's figures.**\n"
        }
        puts $o "Made by link/cms_run.tcl (`make link-cms`): [dict get $h run]. Machine-readable: $tsv.\n"
    }
    # A current-mode link against both of the kit's lines: the paragraph and the table of ratios.
    # files: the cells' netlists (drivers, then the receiver)
    proc ratios {o R role lk files} {
        set corners [dict keys $link::corners]
        set roles {least_delay least_edp}
        set cfg [join [lmap len $wire::lengths {string cat "[expr {$len / 1000.0}] mm: " [join [lmap r $roles {chosen $R $r $len}] " and "]}] {; }]
        set parts [lmap f $files {string cat "[cellof $f] [format %.2f [value $R $role $lk - - area_[cellof $f]]]"}]
        puts $o "Current-mode / repeated line, at the same length and corner; LD: the least-delay line, EDP: the least energy x delay line ($cfg). Delay: the step's mean. Area: [join $parts { + }] + taps [format %.2f [value $R $role $lk - - area_taps]] = [format %.2f [value $R $role $lk - - area]] um2 (LEF; taps at one per $link::tap_pitch um of row), against the repeaters' and the receiver's LEF areas.\n"
        puts $o "| length | corner | delay / LD | delay / EDP | energy at $link::rate Gb/s / LD | energy / EDP | max rate / LD | max rate / EDP | area / LD | area / EDP |"
        puts $o "|---|---|---|---|---|---|---|---|---|---|"
        # (not through expr's ?: , which would turn 0.50 back into 0.5)
        set ratio {apply {{a b} { if {$a eq "" || $b eq "" || $b == 0} { return - }; format %.2f [expr {$a / $b}] }}}
        foreach len $wire::lengths {
            foreach c $corners {
                set row [list "[expr {$len / 1000.0}] mm" $c]
                set kl [lmap r $roles {chosen $R $r $len}]
                foreach fig {delay_mean energy_rate max_rate area} {
                    set a [expr {$fig eq "area" ? [value $R $role $lk - - area] : [value $R $role $lk $len $c $fig]}]
                    foreach r $roles k $kl {
                        set q [{*}$ratio $a [value $R $r $k $len $c $fig]]
                        # energy where bits are lost: marked, (c) the current-mode link, (k) the kit's line
                        if {$fig eq "energy_rate"} {
                            set m [concat [expr {[value $R $role $lk $len $c rate_ok] eq "0" ? "c" : ""}] [expr {[value $R $r $k $len $c rate_ok] eq "0" ? "k" : ""}]]
                            if {[llength $m]} { append q " ([join $m {, }])" }
                        }
                        lappend row $q
                    }
                }
                puts $o "| [join $row { | }] |"
            }
        }
        puts $o "\nEnergy at $link::rate Gb/s marked (c): the current-mode link loses bits there; (k): the repeated line does. It is then what the link draws at that rate, not a working link's figure.\n"
    }

    # convergence (the longest wire, typical)
    proc converged {o R role lk} {
        set len [lindex $wire::lengths end]; set c [lindex [dict keys $link::corners] 0]
        set cv {}
        foreach {fig name} {delay "step delay" energy "energy at the PRBS rate" median "PRBS median"} {
            set a [value $R $role $lk $len $c conv_base_$fig]; set f [value $R $role $lk $len $c conv_fine_$fig]
            if {$a ne "" && $f ne "" && $a != 0} { lappend cv [format "%s %+.3f %%" $name [expr {100.0 * ($f - $a) / $a}]] }
        }
        if {[llength $cv]} { puts $o "Convergence ([expr {$len / 1000.0}] mm, $c): twice the sections per mm ([expr {2 * $wire::sections}]) and half the largest time step: [join $cv {, }].\n" }
    }
    # The transmitter's section (a results file of several drivers on one line, issue 8): what it is,
    # the rate it reaches, its delays with the data-dependent delay, levels and static currents per
    # cell with the receiver's stated swing window, ratios to both of the kit's lines, and issue 8's
    # targets (report::targets) at the longest wire and the typical corner.  c: the file's dict (write).
    proc txlink {o R c} {
        variable targets
        set corners [dict keys $link::corners]
        set role [dict get $c role]; set lk [dict get $c link]; set h [dict get $c header]
        set ds [dict get $c drivers]; set rx [dict get $h receiver]
        set cells [lmap d $ds {cellof $d}]; set rc [cellof $rx]
        set v {apply {{R role lk len corner fig} { report::value $R $role $lk $len $corner $fig }}}
        set fx {apply {{f x} { if {$x eq ""} { return - }; return [format $f $x] }}}
        puts $o "## The transmitter (issue 8): [join $cells { + }] on one line\n"
        puts $o "Two cells on one net: [lindex $cells 0], the weak driver (the section above), and [join [lrange $cells 1 end] { + }], the strong (dynamic-overdrive) driver, their outputs Y together on the near end of the reference wire, their inputs A on the transmitter's input. The strong cell turns its wide pair on only while the line's logic level (its feedback inverter's) differs from A: it overdrives each transition and stops itself; the weak one sets the settled levels. $rc at the far end, its output on the D input of [lindex [dict get $h latch] 0]: **the kit's latch, until ours exists** (gate closed, its supply not counted). One counted supply feeds the [expr {[llength $cells] + 1}] cells, so every static current is part of every energy. Input, wire, time step, PRBS and figures are the repeated line's (link/bench.tcl).\n"
        netlists $o [concat $ds [list $rx]] $h [file tail [dict get $c file]]
        puts $o [reaches $R $role $lk]
        # delays and the data-dependent delay
        puts $o "### Delay and data-dependent delay\n"
        puts $o "| length | corner | step rise / fall / mean (ps) | PRBS at $link::rate Gb/s: median / worst (ps) | worst - step at $link::rate Gb/s (ps) | max rate (Gb/s) | PRBS at max: median / worst (ps) | worst - step at max (ps) | energy at $link::rate Gb/s / at max (pJ/bit) |"
        puts $o "|---|---|---|---|---|---|---|---|---|"
        foreach len $wire::lengths {
            foreach cn $corners {
                foreach k {delay_rise delay_fall delay_mean rate_ok delay_prbs_median delay_prbs_worst ddd_rate max_rate delay_prbs_median_max delay_prbs_worst_max ddd_max energy_rate energy_max} {
                    set x($k) [{*}$v $R $role $lk $len $cn $k]
                }
                set ok [expr {$x(rate_ok) eq "1"}]
                # (formatted outside expr's ?: , which would turn 2.10 back into 2.1)
                set mr [{*}$fx %.2f $x(max_rate)]
                if {$x(max_rate) ne "" && $x(max_rate) == 0} { set mr "< $link::rate_lo" }
                puts $o "| [expr {$len / 1000.0}] mm | $cn | [ps $x(delay_rise)] / [ps $x(delay_fall)] / [ps $x(delay_mean)] | [expr {$ok ? "[ps $x(delay_prbs_median)] / [ps $x(delay_prbs_worst)]" : "- (bits lost)"}] | [expr {$ok ? [ps $x(ddd_rate)] : "-"}] | $mr | [ps $x(delay_prbs_median_max)] / [ps $x(delay_prbs_worst_max)] | [ps $x(ddd_max)] | [{*}$fx %.3f $x(energy_rate)][expr {$ok ? "" : " (bits lost)"}] / [{*}$fx %.3f $x(energy_max)] |"
            }
        }
        puts $o "\nworst - step: the data-dependent delay, the PRBS's worst transition delay (input 50 % to receiver output 50 %) against the step's mean delay (each input edge after a settled line); at the maximum rate, the worst of the bisection's highest passing run.\n"
        # levels, static currents per cell, the receiver's stated window
        set st $lb::top/cells/$rc/$rc.cms.tcl
        set sw [dict get [regsub -all -line {^\s*#.*$} [slurp $st] ""] swing]
        if {[info commands ::cms::swing_ok] eq ""} { uplevel #0 [list source $lb::top/link/cms.tcl] }
        lassign [dict get $sw pp] p0 p1
        puts $o "### Levels and static currents (DC operating points, input held low / high)\n"
        set ic [list idrv {*}[lmap i [lrange [lsearch -all $ds *] 1 end] {string cat idrv[expr {$i + 1}]}]]
        puts $o "| length | corner | near end low / high (V) | near swing (mV) | far end low / high (V) | far swing (mV) | far centre - termination Vm (mV) | in $rc's window |[join [lmap d $cells {string cat " $d I, in 0 / 1 (uA) |"}] {}] $rc I, in 0 / 1 (uA) |"
        puts $o "|---|---|---|---|---|---|---|---|[string repeat ---| [expr {[llength $cells] + 1}]]"
        set outside {}
        foreach len $wire::lengths {
            foreach cn $corners {
                foreach k {op0_near op1_near op0_far op1_far} { set x($k) [{*}$v $R $role $lk $len $cn $k] }
                set vt [{*}$v $R $role $lk - $cn rx_vterm]
                set why [cms::swing_ok $x(op0_far) $x(op1_far) $vt [dict get $sw pp] [dict get $sw centre]]
                if {[llength $why]} { lappend outside "[expr {$len / 1000.0}] mm $cn" }
                set cur [lmap k [concat $ic irx] {format "%.2f / %.2f" [expr {1e6 * [{*}$v $R $role $lk $len $cn op0_$k]}] [expr {1e6 * [{*}$v $R $role $lk $len $cn op1_$k]}]}]
                puts $o [format "| %.1f mm | %s | %.3f / %.3f | %.0f | %.3f / %.3f | %.0f | %+.1f | %s | %s |" [expr {$len / 1000.0}] $cn \
                    $x(op0_near) $x(op1_near) [expr {1e3 * ($x(op1_near) - $x(op0_near))}] $x(op0_far) $x(op1_far) [expr {1e3 * ($x(op1_far) - $x(op0_far))}] \
                    [expr {1e3 * (($x(op0_far) + $x(op1_far)) / 2 - $vt)}] [expr {[llength $why] ? "no: [join $why {; }]" : "yes"}] [join $cur { | }]]
            }
        }
        puts $o "\nThe swing check, as for the weak driver (tests/stage1/cms_windows.tcl), here with the whole transmitter on the line: the far end's settled swing within $rc's stated window, [format %.0f [expr {1e3 * $p0}]]-[format %.0f [expr {1e3 * $p1}]] mV, its centre within [format %.0f [expr {1e3 * [dict get $sw centre]}]] mV of the receiver's own termination Vm (cells/$rc/$rc.cms.tcl): [expr {[llength $outside] ? "**outside at [join $outside {, }]**" : "inside at every length and corner"}]. Each cell's current is read on a supply node of its own; with the input low the line current flows from the receiver's supply through its termination and the wire into the drivers' pull-downs (the receiver's current), with it high from the drivers' supply (the weak driver's current: the strong cell's pair is off once the line has settled).\n"
        # ratios to the kit's two lines
        puts $o "### Against the repeated line\n"
        ratios $o $R $role $lk [concat $ds [list $rx]]
        converged $o $R $role $lk
        # issue 8's targets
        set len [lindex $wire::lengths end]; set cn [lindex $corners 0]
        set ld [chosen $R least_delay $len]
        lassign [split [string map {" x " \x01} $ld] \x01] rcell k
        set rep [expr {$k * [lb::kitarea $rcell]}]
        puts $o "### Issue 8's targets ([expr {$len / 1000.0}] mm, $cn, against the least-delay repeated line, $ld)\n"
        puts $o "| figure | target | repeated line | transmitter | ratio | |\n|---|---|---|---|---|---|"
        set miss {}; set met {}
        dict for {fig t} $targets {
            lassign $t how q name
            set name [string map [list RATE "$link::rate Gb/s"] $name]
            if {$fig eq "area"} {
                set a [{*}$v $R $role $lk - - area]; set b $rep; set unit um2; set fmt %.1f
                set bname "[format %.1f $b] um2 ($k x $rcell; the line's [format %.1f [value $R least_delay $ld $len $cn area]] with its receiving $link::receiver)"
            } else {
                set a [{*}$v $R $role $lk $len $cn $fig]; set b [value $R least_delay $ld $len $cn $fig]
                lassign [dict get {energy_rate {pJ/bit 1 %.3f} delay_mean {ps 1000 %.0f} max_rate {Gb/s 1 %.2f}} $fig] unit s fmt
                set a [expr {$a eq "" ? "" : $a * $s}]; set b [expr {$b * $s}]
                set bname "[format $fmt $b] $unit"
            }
            set r [expr {$a eq "" || $a == 0 ? "" : $a / $b}]
            # energy at the PRBS rate counts only where the link receives every bit there
            set lost [expr {$fig eq "energy_rate" && [{*}$v $R $role $lk $len $cn rate_ok] ne "1"}]
            set ok [expr {$r ne "" && !$lost && ($how eq "at-most" ? $r <= $q : $r >= $q)}]
            set tg "[expr {$how eq "at-most" ? "at most" : "at least"}] ${q}x ([format $fmt [expr {$q * $b}]] $unit)"
            set tn "[format $fmt $a] $unit[expr {$lost ? " (bits lost)" : ""}]"
            puts $o "| $name | $tg | $bname | $tn | [expr {$r eq "" ? "-" : [format %.3fx $r]}] | [expr {$ok ? "**met**" : "not met"}] |"
            if {$ok} { lappend met $name } else { lappend miss $name }
        }
        puts $o "\n[expr {[llength $met] ? "Met: [join $met {, }]. " : ""}][expr {[llength $miss] ? "Not met: [join $miss {, }] (docs/open-figures.md lists each with its measured value)." : "Every target met."}] Delay: the step's mean; energy: the PRBS run's at $link::rate Gb/s; maximum rate: the bisection's; area: the cells' LEF areas with their taps against the repeaters' alone (the target's \"the repeaters'\").\n"
    }
    proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
}

# run alone: the report from the committed results
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    source [file dirname [file normalize [info script]]]/bench.tcl
    # (the current-mode links' committed results: the weak driver's, the transmitter's once it is there)
    set cms [lmap f {link-cms-results.tsv link-tx-results.tsv} {expr {[file exists $top/docs/reports/$f] ? "$top/docs/reports/$f" : [continue]}}]
    array set opt [list -kit $top/docs/reports/link-results.tsv -cms $cms -out $top/docs/reports/link.md]
    array set opt $argv
    kit::require mosmodels sclef
    report::write $opt(-kit) $opt(-cms) $opt(-out)
    puts "wrote $opt(-out)"
}
