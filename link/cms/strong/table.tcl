#!/usr/bin/env tclsh
# The sizing note's tables (markdown, on stdout) from strong_run.tcl's final results, with ratios to
# the kit's least-delay repeated line (docs/reports/link-results.tsv).
#   tclsh link/cms/strong/table.tcl [final.tsv] [link-results.tsv]
#   tclsh link/cms/strong/table.tcl -sweep sweep.tsv [glob-pattern of variants]   a sweep's compact table
set top [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
lassign $argv file kit
if {$file eq "-sweep"} {
    lassign $argv - file pat
    if {$pat eq ""} { set pat * }
    set f [open $file]; set S {}
    foreach l [split [read $f] \n] {
        if {[string match #* $l] || $l eq "" || [string match variant\t* $l]} continue
        lassign [split $l \t] v len c fig val
        dict set S $v $len/$c $fig $val
    }
    close $f
    puts "| variant | wp / wn | 4 mm tt: step mean (ps), energy (pJ/bit), of it strong | 6 mm tt: step mean, PRBS worst (ps), energy, of it strong | 6 mm ss 1.08 V: 1 Gb/s |"
    puts "|---|---|---|---|---|"
    dict for {v d} $S {
        if {![string match $pat $v]} continue
        set a [dict get $d 4000/typ_1p20V_25C]; set b [dict get $d 6000/typ_1p20V_25C]; set z [dict get $d -/-]
        set w [expr {[dict get $b rate_ok] ? [format %.0f [expr {1e3 * [dict get $b delay_prbs_worst]}]] : "bits lost"}]
        set ss [expr {[dict exists $d 6000/slow_1p08V_125C] ? ([dict get $d 6000/slow_1p08V_125C rate_ok] ? "all bits" : "bits lost") : "-"}]
        puts [format "| %s | %s / %s | %.0f, %.3f, %.3f | %.0f, %s, %.3f, %.3f | %s |" $v [dict get $z size_wp] [dict get $z size_wn] \
            [expr {1e3 * [dict get $a delay_mean]}] [dict get $a energy_rate] [dict get $a energy_rate_strong] \
            [expr {1e3 * [dict get $b delay_mean]}] $w [dict get $b energy_rate] [dict get $b energy_rate_strong] $ss]
    }
    exit
}
if {$file eq ""} { set file $top/link/cms/strong/strong-results.tsv }
if {$kit eq ""} { set kit $top/docs/reports/link-results.tsv }
proc load {file} {
    set f [open $file]; set R {}
    foreach l [split [read $f] \n] {
        if {[string match #* $l] || $l eq "" || [string match {[a-z]*_um*} $l] || [string match variant\t* $l] || [string match role\t* $l]} continue
        set x [split $l \t]
        dict set R [lrange $x 0 end-2] [lindex $x end-1] [lindex $x end]
    }
    close $f; return $R
}
set R [load $file]
set K [load $kit]
proc g {key fig} { global R; return [expr {[dict exists $R $key $fig] ? [dict get $R $key $fig] : ""}] }
proc kitv {len corner fig} {
    global K
    dict for {k v} $K { if {[lindex $k 0] eq "least_delay" && [lindex $k 2] == $len && [lindex $k 3] eq $corner} { return [dict get $v $fig] } }
    return ""
}
proc ps {x} { return [expr {$x eq "" ? "-" : [format %.0f [expr {1e3 * $x}]]}] }
proc mv {x} { return [expr {$x eq "" ? "-" : [format %.0f [expr {1e3 * $x}]]}] }
proc f3 {x} { return [expr {$x eq "" ? "-" : [format %.3f $x]}] }
proc ua {x} { return [expr {$x eq "" ? "-" : [format %.1f [expr {1e6 * $x}]]}] }
proc short {c} { return [dict get {typ_1p20V_25C {tt 1.20 V 25 C} slow_1p08V_125C {ss 1.08 V 125 C} slow_1p20V_125C {ss 1.20 V 125 C}} $c] }
set vars [lsort -unique [lmap k [dict keys $R] {expr {[lindex $k 1] eq "-" && [lindex $k 2] eq "-" ? [lindex $k 0] : [continue]}}]]
set corners {typ_1p20V_25C slow_1p08V_125C slow_1p20V_125C}

puts "### Sizes (W total, um / fingers)\n"
puts "| variant | MPS | MNS | MPF / MNF (feedback inverter) | NAND2: MPG1,2 / MNG1,2 | NOR2: MPR1,2 / MNR1,2 |"
puts "|---|---|---|---|---|---|"
foreach v $vars {
    set s {}; foreach k {wp wn fbp fbn nandp nandn norp norn} { dict set s $k "[g [list $v - -] size_$k] / [g [list $v - -] ng_$k]" }
    puts "| $v | [dict get $s wp] | [dict get $s wn] | [dict get $s fbp], [dict get $s fbn] | [dict get $s nandp], [dict get $s nandn] (each) | [dict get $s norp], [dict get $s norn] (each) |"
}

puts "\n### DC: settled levels, the feedback threshold, the no-re-fire margins\n"
puts "Firing levels of the cell alone (its line forced): the line level at which the strong pair passes 1 uA. Margin: settled near end against them."
puts "+-30 mV: the feedback inverter's threshold moved by a series source (DC, input steady): the strong cell's supply current, input high / low (uA), against the unshifted.\n"
puts "| variant | length | corner | near low / high (mV) | far low / high (mV) | fb inverter Vm (mV) | fires below / above (mV) | margin high / low (mV) | strong cell I, in 1 / 0 (uA) | threshold +30 mV | threshold -30 mV | TX / RX I, in 1 (uA) | TX / RX I, in 0 (uA) |"
puts "|---|---|---|---|---|---|---|---|---|---|---|---|---|"
foreach v $vars { foreach len {4000 6000} { foreach c $corners {
    set k [list $v $len $c]; set kc [list $v - $c]
    if {[g $k op1_near] eq ""} continue
    set mh [expr {[g $k op1_near] - [g $kc fire1]}]; set ml [expr {[g $kc fire0] - [g $k op0_near]}]
    # threshold +30 mV: the series source -30 mV (the inverter sees Y - 30 mV)
    puts "| $v | [expr {$len / 1000}] mm | [short $c] | [mv [g $k op0_near]] / [mv [g $k op1_near]] | [mv [g $k op0_far]] / [mv [g $k op1_far]] | [mv [g $kc vm]] | [mv [g $kc fire1]] / [mv [g $kc fire0]] | [mv $mh] / [mv $ml] | [ua [g $k op1_is]] / [ua [g $k op0_isn]] | [ua [g $k sh-0.03_op1_is]] / [ua [g $k sh-0.03_op0_isn]] | [ua [g $k sh0.03_op1_is]] / [ua [g $k sh0.03_op0_isn]] | [ua [g $k op1_idrv]] / [ua [g $k op1_irx]] | [ua [g $k op0_idrv]] / [ua [g $k op0_irx]] |"
}}}

puts "\n### Link figures (ratios: to the kit's least-delay repeated line at the same length and corner)\n"
puts "| variant | length | corner | step rise / fall / mean (ps) | far end rise / fall (ps) | 1 Gb/s | PRBS median / worst (ps) | worst - step (ps) | energy 1 Gb/s (pJ/bit) | of it strong cell | max rate (Gb/s) | energy at max | eye at max (ps) | delay ratio | energy ratio | rate ratio |"
puts "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
foreach v $vars { foreach len {4000 6000} { foreach c $corners {
    set k [list $v $len $c]
    if {[g $k delay_mean] eq ""} continue
    set ok [g $k rate_ok]
    set dd [expr {$ok ? [ps [expr {[g $k delay_prbs_worst] - [g $k delay_mean]}]] : "-"}]
    set pr [expr {$ok ? "[ps [g $k delay_prbs_median]] / [ps [g $k delay_prbs_worst]]" : "- (bits lost)"}]
    puts "| $v | [expr {$len / 1000}] mm | [short $c] | [ps [g $k delay_rise]] / [ps [g $k delay_fall]] / [ps [g $k delay_mean]] | [ps [g $k far_rise]] / [ps [g $k far_fall]] | [expr {$ok ? "all bits" : "bits lost"}] | $pr | $dd | [f3 [g $k energy_rate]] | [f3 [g $k energy_rate_strong]] | [format %.2f [g $k max_rate]] | [f3 [g $k energy_max]] | [ps [g $k eye]] | [format %.2f [expr {[g $k delay_mean] / [kitv $len $c delay_mean]}]] | [format %.3f [expr {[g $k energy_rate] / [kitv $len $c energy_rate]}]] | [format %.2f [expr {[g $k max_rate] / [kitv $len $c max_rate]}]] |"
}}}

puts "\n### The bound: the near end forced from its settled level to the far rail at the input's edge (same wire, receiver, latch)\n"
puts "| length | corner | step rise / fall / mean (ps) | far end rise / fall (ps) |"
puts "|---|---|---|---|"
foreach len {4000 6000} { foreach c $corners {
    set k [list bound $len $c]
    if {[g $k delay_rise] eq ""} continue
    puts "| [expr {$len / 1000}] mm | [short $c] | [ps [g $k delay_rise]] / [ps [g $k delay_fall]] / [ps [expr {([g $k delay_rise] + [g $k delay_fall]) / 2}]] | [ps [g $k far_rise]] / [ps [g $k far_fall]] |"
}}
puts "\n### Threshold moved +-30 mV, transient (step run, 10 ns holds): the strong cell's mean supply current over each hold's last 2 ns (uA)\n"
puts "| variant | length | corner | shift | VDD, in high | VSS, in high | VDD, in low | VSS, in low | step mean (ps) |"
puts "|---|---|---|---|---|---|---|---|---|"
foreach v $vars { foreach len {4000 6000} { foreach c $corners { foreach sh {-0.03 0.03} {
    set k [list $v $len $c]
    if {[g $k tshift${sh}_ip_hi] eq ""} continue
    puts "| $v | [expr {$len / 1000}] mm | [short $c] | threshold [expr {$sh < 0 ? "up" : "down"}] 30 mV | [ua [g $k tshift${sh}_ip_hi]] | [ua [g $k tshift${sh}_in_hi]] | [ua [g $k tshift${sh}_ip_lo]] | [ua [g $k tshift${sh}_in_lo]] | [ps [g $k tshift${sh}_delay]] |"
}}}}

puts "\n### Monte Carlo (typical corner, mos_tt_mismatch, seeds 1..N): mean / sigma / min / max (mV)\n"
puts "| what | N | mean | sigma | min | max |"
puts "|---|---|---|---|---|---|"
foreach k [lsort [dict keys $R]] {
    if {[g $k mc_n] eq ""} continue
    foreach fig {offset vterm vamp near1 near0 far1 far0 margin_hi margin_lo} {
        if {[g $k mc_${fig}_mean] eq ""} continue
        set who [expr {[lindex $k 0] eq "rx" ? "receiver alone" : "[lindex $k 0], [expr {[lindex $k 1] / 1000}] mm"}]
        puts "| $who: $fig | [g $k mc_n] | [format %.1f [expr {1e3 * [g $k mc_${fig}_mean]}]] | [format %.1f [expr {1e3 * [g $k mc_${fig}_sigma]}]] | [format %.1f [expr {1e3 * [g $k mc_${fig}_min]}]] | [format %.1f [expr {1e3 * [g $k mc_${fig}_max]}]] |"
    }
}
set conv [lsort -unique [lmap k [dict keys $R] {expr {[g $k conv_base_delay] ne "" ? $k : [continue]}}]]
foreach k $conv {
    puts "\nConvergence ([lindex $k 0], [expr {[lindex $k 1] / 1000}] mm, [short [lindex $k 2]]; 32 sections per mm, half the time step):"
    foreach fig {delay energy median} {
        set a [g $k conv_base_$fig]; set b [g $k conv_fine_$fig]
        puts "- $fig: [format %.6g $a] -> [format %.6g $b] ([format %+.3f [expr {100.0 * ($b - $a) / $a}]] %)"
    }
}
