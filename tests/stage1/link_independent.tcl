# needs: linkcheck lef
# Every figure of the link reports' results files (docs/reports/link-results.tsv, link-cms-results.tsv,
# link-tx-results.tsv: the repeated lines, the weak-driver link, the transmitter; both lengths, every
# link corner) set against the independent link check (tests/linkcheck.tcl: decks, wire, PRBS source,
# bit judge and energy integral of its own, no code of link/), measured in the pool a job a link,
# length and corner (build/linkcheck/<corner>/<link>_<length>.M); the areas against the LEF files,
# read here.  docs/reports/link.md is what link/report.tcl writes from these files
# (tests/stage1/link_cms_reduced.tcl holds it to them), so its figures are held too.  And the link rows of
# docs/open-figures.md (those whose `where' is docs/reports/link.md): each row's transmitter figure,
# repeated-line figure and ratio against the same measurements (below, "docs/open-figures.md").
# Tolerances (the check's own settings differ from the link bench's: its measured figures agreed
# within 0.15 % (delays), 0.1 % (energies), 1 uV (levels) on today's cells):
# - delays (step, PRBS median and worst, far end, convergence rows): 0.5 % of the check's value,
#   under the least gap between a line's rise and fall delays (0.95 %), so a swapped edge is caught;
# - energies: 0.5 %;
# - levels: 1 mV (1 % of the current-mode links' far-end swing; link::settle);
# - currents: 0.5 % plus 10 pA (ten times ngspice's abstol: the off driver's leakage is 0.3 nA);
# - eyes: T/32 (the link bench samples its bit window at 64 points, the check at 256);
# - areas: 0.1 % (LEF coordinates to 1 nm);
# - the maximum rate: every bit received at the committed rate R (the check's run there) and not 10 %
#   above it (its probe), so the figure lies in [R, 1.1 R); a maximum below the range (0) must lose
#   bits at the range's low end;
# - rate_ok equal; the data-dependent delay (worst - step mean) within 0.5 % of worst + mean.
# Not compared (stated in the README and the report): the sweep's rows other than the chosen lines and
# the configurations the report prints (its five fastest and five of least energy x delay a length:
# the check measures those), so the other configurations' figures and the count of lines losing bits
# are not re-simulated by CI; the text of why a link loses bits (present exactly where rate_ok is 0).
# The chosen lines are held least among the configurations measured (delay; delay x energy).
# Damage that must be caught: the case c-report-x2 (tests/fixtures/c-report-x2: the transmitter's
# 6 mm typical energy halved and maximum rate doubled, link.md rewritten); the case c-report-figures
# (tests/fixtures/c-report-figures: open-figures.md's energy row halved), with open-figures.md's own
# limit, exchange, garbled, unknown and missing cases; each tolerance just past
# its limit on either side fails, just inside passes, one figure of one row alone; a committed
# median and worst swapped; a value garbled (x0.5q), a row dropped, a figure unknown to the check, a
# measurement missing or garbled, a job that cannot run.
source $env(REPO)/tests/lib.tcl
kit::require sclef mosmodels spiceinit
source $repo/tests/linkcheck.tcl
set mdir $build/linkcheck
array set tol {delay 0.005 energy 0.005 level 0.001 current 0.005 floor 1e-11 area 0.001 eye 32 above 1.1}

# --- the results files, read strictly --------------------------------------------------------------------
# the figures each key may hold: kit roles, and the current-mode files' rows (len corner, - corner, - -)
set kitfigs {
    least_delay {area delay_rise delay_fall delay_mean delay_prbs_median delay_prbs_worst energy_rate rate_ok max_rate eye energy_max delay_prbs_median_max}
    least_edp   {area delay_rise delay_fall delay_mean delay_prbs_median delay_prbs_worst energy_rate rate_ok max_rate eye energy_max delay_prbs_median_max}
    sweep       {delay_mean energy_rate rate_ok}
    convergence_base {delay median energy}
    convergence_fine {delay median energy}
}
set unl {}; foreach d {0 1} { lappend unl unloaded_dc$d unloaded_idd$d {*}[lmap t {2 5 20 100 1000} {string cat unloaded_${t}ns_$d}] }
set cmsrow [concat [lmap x {near far lout idrv irx} {string cat op0_$x}] [lmap x {near far lout idrv irx} {string cat op1_$x}] \
    {delay_rise delay_fall delay_mean far_rise far_fall rate_ok delay_prbs_median delay_prbs_worst energy_rate eye_rate max_rate eye energy_max delay_prbs_median_max}]
set conv {conv_base_delay conv_base_energy conv_base_median conv_fine_delay conv_fine_energy conv_fine_median}
set cmsfigs [dict create row [concat $cmsrow $unl] corner {rx_vterm rx_irest} all {area area_vl_wdrv_1 area_vl_rx_1 area_taps}]
set txfigs [dict create row [concat $cmsrow {op0_idrv2 op1_idrv2 delay_prbs_worst_max ddd_max}] corner {rx_vterm rx_irest} \
    all {area area_vl_wdrv_1 area_vl_sdrv_1 area_vl_rx_1 area_taps}]
# A results file: dict {key -> figure -> value} (key: role link len corner, or len corner), or errors
# (lappend'ed to the variable named errs).  Every line has the header's fields; every value is a
# number but why_rate's text; no key holds a figure twice.
proc readres {file ncols errs} {
    upvar 1 $errs E
    set D {}
    if {![file exists $file]} { lappend E "[file tail $file]: missing"; return $D }
    set lines [lsearch -all -inline -not -regexp [split [string trim [lc::slurp $file]] \n] {^#}]
    if {[llength [split [lindex $lines 0] \t]] != $ncols} { lappend E "[file tail $file]: the header `[lindex $lines 0]' has not $ncols fields" }
    foreach l [lrange $lines 1 end] {
        set f [split $l \t]
        if {[llength $f] != $ncols} { lappend E "[file tail $file]: a line of [llength $f] fields: `$l'"; continue }
        set key [lrange $f 0 end-2]; lassign [lrange $f end-1 end] fig v
        if {$fig ne "why_rate" && ![string is double -strict $v]} { lappend E "[file tail $file]: $key $fig: `$v' is not a number"; continue }
        if {[dict exists $D $key $fig]} { lappend E "[file tail $file]: $key $fig twice"; continue }
        dict set D $key $fig $v
    }
    return $D
}
# the measurements: dict {corner/job -> figure -> value, probes -> {{rate ok lost} ...}}, or errors
proc readmeas {mdir jobs errs} {
    upvar 1 $errs E
    set M {}
    foreach j $jobs {
        set f $mdir/$j.M
        if {![file exists $f]} { lappend E "measurement $j: missing ($f)"; continue }
        set d [dict create probes {}]
        foreach l [split [string trim [lc::slurp $f]] \n] {
            if {[string index $l 0] eq "#"} continue
            if {[lindex $l 0] eq "probe" && [llength $l] == 4 && [string is double -strict [lindex $l 1]] && [lindex $l 2] in {0 1} && [string is integer -strict [lindex $l 3]]} {
                dict lappend d probes [lrange $l 1 end]
            } elseif {[llength $l] == 2 && [regexp {^[a-z]\w*$} [lindex $l 0]] && [string is double -strict [lindex $l 1]]} {
                dict set d [lindex $l 0] [lindex $l 1]
            } else { lappend E "measurement $j: a line not read: `$l'" }
        }
        dict set M $j $d
    }
    return $M
}
# a cell's LEF area (um2) in a LEF file
proc lefarea {lef cell} {
    set t [lc::slurp $lef]
    if {![regexp -indices "\nMACRO $cell\\s" $t at] || ![regexp -start [lindex $at 0] {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $t -> w h]} { error "$lef: no SIZE for $cell" }
    return [list [expr {$w * $h}] $w]
}

# --- the comparison ---------------------------------------------------------------------------------------
proc kind {fig} {
    switch -regexp -- $fig {
        {^(delay|median)$|^delay_|^far_|^conv_\w+_(delay|median)$} { return delay }
        {^energy|^conv_\w+_energy$} { return energy }
        {^op[01]_(near|far|lout)$|^rx_vterm$|^unloaded_dc|^unloaded_\d+ns} { return level }
        {^op[01]_i|^rx_irest$|^unloaded_idd} { return current }
        {^eye} { return eye }
        {^area} { return area }
        {^max_rate$} { return rate }
        {^rate_ok$} { return ok }
        {^ddd_} { return ddd }
        {^why_rate$} { return text }
    }
    return ""
}
# the measured figure a committed one is set against (conv_* and the convergence rows: the base run's)
proc mname {fig} {
    if {[regexp {^(?:conv_(?:base|fine)_)?(delay|energy|median)$} $fig -> k]} { return [dict get {delay delay_mean energy energy_rate median delay_prbs_median} $k] }
    return $fig
}
# one figure: committed c, measured m (or for ddd: {worst mean}; rate: the probes), T the bit time
# (eyes); returns "" or why it fails
proc against {k c m {T ""}} {
    global tol
    switch $k {
        delay - energy { set b [expr {$tol($k) * abs($m)}]; set u ns; if {$k eq "energy"} { set u pJ } }
        level { set b $tol(level); set u V }
        current { set b [expr {$tol(current) * abs($m) + $tol(floor)}]; set u A }
        eye { set b [expr {$T / $tol(eye)}]; set u ns }
        area { set b [expr {$tol(area) * abs($m)}]; set u um2 }
        ok { return [expr {$c == $m ? "" : "committed $c, the check's run [expr {$m ? "received every bit" : "lost bits"}]"}] }
        ddd { lassign $m w mn; set b [expr {$tol(delay) * ($w + $mn)}]; set m [expr {$w - $mn}]; set u ns }
        rate {
            if {$c == 0} {
                set lo [lsearch -inline -real -index 0 $m $link::rate_lo]
                if {$lo eq ""} { return "committed below the range; no probe at $link::rate_lo Gb/s" }
                return [expr {[lindex $lo 1] ? "committed below the range, but every bit received at $link::rate_lo Gb/s" : ""}]
            }
            if {[llength $m] != 2} { return "the check has [llength $m] probes, not 2" }
            lassign [lsort -real -index 0 $m] at above
            set why {}
            if {![lindex $at 1]} { lappend why "[lindex $at 2] bits lost at [format %.6g [lindex $at 0]] Gb/s" }
            if {[lindex $above 1]} { lappend why "every bit received at [format %.6g [lindex $above 0]] Gb/s" }
            if {$c < [lindex $at 0] * (1 - 1e-9) || $c >= [lindex $above 0]} { lappend why "committed $c outside \[[format %.6g [lindex $at 0]], [format %.6g [lindex $above 0]])" }
            return [join $why {; }]
        }
        default { return "no comparison for kind `$k'" }
    }
    if {abs($c - $m) > $b} { return [format "committed %.6g, the check %.6g %s (more than %.3g %s apart)" $c $m $u $b $u] }
    return ""
}
# The check: results files (dict kit cms tx -> path), measurements dir, LEF; returns {failures notes},
# each failure naming its file, key and figure.
proc compare {files mdir lef} {
    global kitfigs cmsfigs txfigs
    set E {}; set N {}
    set K [readres [dict get $files kit] 6 E]
    set CM [readres [dict get $files cms] 4 E]
    set TX [readres [dict get $files tx] 4 E]
    set jobs {}
    foreach c [dict keys $link::corners] { foreach l {ld edp cms tx} { foreach len $wire::lengths { lappend jobs $c/${l}_$len } } }
    # the chosen lines, and the sweep's printed configurations (the jobs lc::jobs lists from these files)
    set chosen {}
    dict for {key figs} $K {
        lassign $key role lk len c
        if {$role in {least_delay least_edp}} { dict set chosen $role $len $c $lk }
    }
    set swm {}
    if {[catch {lc::jobs [dict get $files kit]} J]} { lappend E $J; set J {} }
    foreach j $J { if {[regexp {^(\w+)/sw-(\w+)-(\d+)_(\d+)$} $j -> c cell k len]} { dict set swm [list "$cell x $k" $len $c] $j; lappend jobs $j } }
    set M [readmeas $mdir $jobs E]
    set meas {apply {{M j} { if {[dict exists $M $j]} { return [dict get $M $j] }; return {} }}}
    # one committed figure against the measurement d (a job's dict): appends to E
    set one {apply {{where fig c d R lost} {
        upvar 1 E E
        set k [kind $fig]
        if {$k eq "text"} return
        if {$k eq ""} { lappend E "$where $fig: a figure the check does not know"; return }
        if {![llength $d]} return
        if {$k eq "rate"} { set m [dict get $d probes]
        } elseif {$k eq "ddd"} {
            set w [expr {$fig eq "ddd_rate" ? "delay_prbs_worst" : "delay_prbs_worst_max"}]
            foreach x [list $w delay_mean] { if {![dict exists $d $x]} { lappend E "$where $fig: the check has no $x"; return } }
            set m [list [dict get $d $w] [dict get $d delay_mean]]
        } else {
            set mf [mname $fig]
            if {![dict exists $d $mf]} { lappend E "$where $fig: the check has no $mf"; return }
            set m [dict get $d $mf]
        }
        set T [expr {$fig eq "eye" && $R > 0 ? 1.0 / $R : 1.0 / $link::rate}]
        # where the link loses bits at link::rate its PRBS delays and eye there are no figures (the
        # report prints `-'): they must be 0, as the check's run must lose bits (rate_ok)
        if {$fig in {delay_prbs_median delay_prbs_worst eye_rate} && $lost} {
            if {$c != 0} { lappend E "$where $fig: $c where bits are lost (0 stands for none)" }
            return
        }
        set why [against $k $c $m $T]
        if {$why ne ""} { lappend E "$where $fig: $why" }
    }}}
    # the kit's lines
    set kitlef [kit::path sclef]
    set nsw 0
    dict for {key figs} $K {
        lassign $key role lk len c
        set where "link-results.tsv: $role $lk $len $c"
        if {![dict exists $kitfigs $role]} { lappend E "$where: a role the check does not know"; continue }
        set want [dict get $kitfigs $role]
        foreach f $want { if {![dict exists $figs $f]} { lappend E "$where: no $f" } }
        dict for {f v} $figs { if {$f ni $want} { lappend E "$where $f: a figure the check does not know" } }
        switch -glob $role {
            least_* { set d [{*}$meas $M $c/[dict get {least_delay ld least_edp edp} $role]_$len] }
            convergence_* {
                if {![dict exists $chosen least_delay $len $c] || [dict get $chosen least_delay $len $c] ne $lk} { lappend E "$where: not the least-delay line"; continue }
                set d [{*}$meas $M $c/ld_$len]
            }
            sweep {
                if {[dict exists $chosen least_delay $len $c] && [dict get $chosen least_delay $len $c] eq $lk} { set d [{*}$meas $M $c/ld_$len]
                } elseif {[dict exists $chosen least_edp $len $c] && [dict get $chosen least_edp $len $c] eq $lk} { set d [{*}$meas $M $c/edp_$len]
                } elseif {[dict exists $swm [list $lk $len $c]]} { set d [{*}$meas $M [dict get $swm [list $lk $len $c]]]
                } else { incr nsw; continue }
            }
        }
        set R [expr {[dict exists $figs max_rate] ? [dict get $figs max_rate] : 0}]
        dict for {f v} $figs {
            if {$f eq "area"} {
                if {![regexp {^(\S+) x (\d+)$} $lk -> cell k]} { lappend E "$where: `$lk' is not CELL x K"; continue }
                set a [expr {$k * [lindex [lefarea $kitlef $cell] 0] + [lindex [lefarea $kitlef $link::receiver] 0]}]
                set why [against area $v $a]
                if {$why ne ""} { lappend E "$where area: $why" }
                continue
            }
            if {$f ni $want} continue
            {*}$one $where $f $v $d $R [expr {[dict exists $figs rate_ok] && [dict get $figs rate_ok] == 0}]
        }
    }
    lappend N "sweep rows not re-simulated: $nsw configurations (delay_mean, energy_rate, rate_ok each)"
    # the chosen lines least among the configurations measured, at the sweep's corner
    foreach len $wire::lengths {
        set S {}
        dict for {key j} $swm { if {[lindex $key 1] == $len} { lappend S [list [lindex $key 0] [{*}$meas $M $j]] } }
        set c [lindex [dict keys $link::corners] 0]
        foreach {role l} {least_delay ld least_edp edp} {
            if {![dict exists $chosen $role $len $c]} { lappend E "link-results.tsv: no $role line at $len $c"; continue }
            set d [{*}$meas $M $c/${l}_$len]
            if {![llength $d]} continue
            set why [least $role [list [dict get $chosen $role $len $c] $d] $S]
            if {$why ne ""} { lappend E "link-results.tsv: $role at $len $c: $why" }
        }
    }
    # the current-mode links
    foreach {name D figs l cells} [list link-cms-results.tsv $CM $cmsfigs cms {vl_wdrv_1 vl_rx_1} link-tx-results.tsv $TX $txfigs tx {vl_wdrv_1 vl_sdrv_1 vl_rx_1}] {
        set seen {}
        dict for {key fs} $D {
            lassign $key len c
            set where "$name: $len $c"
            set want [expr {$len ne "-" ? [dict get $figs row] : $c ne "-" ? [dict get $figs corner] : [dict get $figs all]}]
            set lastkey [expr {$len == [lindex $wire::lengths end] && $c eq [lindex [dict keys $link::corners] 0]}]
            if {$len ne "-" && $lastkey} { lappend want {*}$::conv }
            if {[dict exists $fs rate_ok]} {
                lappend want {*}[expr {[dict get $fs rate_ok] == 1 ? [expr {$l eq "tx" ? "ddd_rate" : ""}] : "why_rate"}]
            }
            foreach f $want { if {![dict exists $fs $f]} { lappend E "$where: no $f" } }
            dict for {f v} $fs { if {$f ni $want} { lappend E "$where $f: a figure the check does not know" } }
            if {$len eq "-" && $c eq "-"} {
                # the cells' LEF areas, the taps' share at one per link::tap_pitch of row
                set row 0; set sum 0
                foreach cell $cells { lassign [lefarea $lef $cell] a w; set row [expr {$row + $w}]; set sum [expr {$sum + $a}]
                    if {[dict exists $fs area_$cell]} { set why [against area [dict get $fs area_$cell] $a]; if {$why ne ""} { lappend E "$where area_$cell: $why" } } }
                lassign [lefarea $lef vl_tap] at
                set taps [expr {$row / $link::tap_pitch * $at}]
                foreach {f a} [list area_taps $taps area [expr {$sum + $taps}]] {
                    if {[dict exists $fs $f]} { set why [against area [dict get $fs $f] $a]; if {$why ne ""} { lappend E "$where $f: $why" } }
                }
                continue
            }
            if {$len eq "-"} {
                # the receiver alone: the same at every length; set against the first length's job
                set d [{*}$meas $M $c/${l}_[lindex $wire::lengths 0]]
            } else { set d [{*}$meas $M $c/${l}_$len] }
            set R [expr {[dict exists $fs max_rate] ? [dict get $fs max_rate] : 0}]
            set lost [expr {[dict exists $fs rate_ok] && [dict get $fs rate_ok] == 0}]
            dict for {f v} $fs { if {$f in $want} { {*}$one $where $f $v $d $R $lost } }
            dict set seen $len $c 1
        }
        foreach len $wire::lengths { foreach c [dict keys $link::corners] { if {![dict exists $seen $len $c]} { lappend E "$name: no rows for $len $c" } } }
    }
    lappend N "why_rate (text: why bits are lost) present exactly where rate_ok is 0, not compared"
    return [list $E $N]
}
# The role's line least among the configurations measured: line {name dict}, others {{name dict} ...};
# least delay (least_delay) or delay x energy (least_edp), within the delay tolerance.  "" or why not.
proc least {role line others} {
    global tol
    set f {apply {{role d} { expr {$role eq "least_delay" ? [dict get $d delay_mean] : [dict get $d delay_mean] * [dict get $d energy_rate]} }}}
    set mine [{*}$f $role [lindex $line 1]]
    foreach o $others {
        if {![llength [lindex $o 1]] || ![dict get [lindex $o 1] rate_ok]} continue
        set v [{*}$f $role [lindex $o 1]]
        if {$v < $mine * (1 - $tol(delay))} { return [format "%s measures %.6g, under %s's %.6g" [lindex $o 0] $v [lindex $line 0] $mine] }
    }
    return ""
}

# --- the committed files --------------------------------------------------------------------------------
set lef [built lib/vireo_link.lef]
set rep $repo/docs/reports
set files [dict create kit $rep/link-results.tsv cms $rep/link-cms-results.tsv tx $rep/link-tx-results.tsv]
# (a comparison that cannot run is one failure)
proc check_all {files mdir lef} {
    if {[catch {compare $files $mdir $lef} r]} { return [list [list "the check could not run: $r"] {}] }
    return $r
}
lassign [check_all $files $mdir $lef] base notes
puts "committed results against the independent check: [llength $base] failing"
foreach x $base { fail $x }
foreach n $notes { puts "not compared: $n" }

# --- docs/open-figures.md: the link rows' measured column ------------------------------------------------------
# Each row whose `where' is docs/reports/link.md states a link figure: "Rx (A unit against B unit)", A
# the current-mode link's, B the repeated line's, R their ratio.  Which figure, link, length, corner and
# line the row names is read from its figure column; a row that cannot be read fails.  Each of A and B
# is held to the check's measurement with its kind's tolerance, plus half a unit of its last printed
# digit; R to the measured ratio within the sum of the two tolerances, plus half a unit; a maximum rate
# to the check's probes (the printed figure, give or take half a unit, in [R, 1.1 R)).  Areas are the
# LEF's: the transmitter's cells, the receiver and their taps' share; the line's repeaters alone (the
# row says `repeaters') or with the receiving inverter.
# (half: tests/lib.tcl)
# the rows: list of {line-number figure target measured where}, or errors
proc ofrows {text errs} {
    upvar 1 $errs E
    set R {}; set n 0
    foreach l [split $text \n] {
        incr n
        if {![regexp {^\|(.*)\|$} $l -> body] || [regexp {^\|\s*(figure|item|---)} $l]} continue
        set c [lmap x [split $body |] {string trim $x}]
        if {[llength $c] != 4} continue
        lappend R [concat $n $c]
    }
    if {![llength $R]} { lappend E "open-figures.md: no table rows" }
    return $R
}
proc openfigs {text files mdir lef} {
    global tol
    set E {}
    set rows [ofrows $text E]
    set K [readres [dict get $files kit] 6 E]
    set nlink 0
    foreach r $rows {
        lassign $r n fig target meas where
        if {$where ne "docs/reports/link.md"} continue
        incr nlink
        set w "open-figures.md line $n"
        # the figure: kind, length, corner, link, line
        set kind ""
        # (in this order: every row names the least-delay line)
        foreach {re k} {{energy per bit at ([0-9.]+) Gb/s} energy {maximum rate} rate {\marea\M} area {\mdelay \(} delay} {
            if {[regexp -- $re $fig -> at]} { set kind $k; break }
        }
        if {$kind eq ""} { lappend E "$w: a link figure the check does not know: `$fig'"; continue }
        if {$kind eq "energy" && $at != $link::rate} { lappend E "$w: energy at $at Gb/s, the check measures it at $link::rate"; continue }
        if {![regexp {(\d+(?:\.\d+)?) mm} $fig -> mm]} { lappend E "$w: no length in `$fig'"; continue }
        set len [expr {round($mm * 1000)}]
        if {$len ni $wire::lengths} { lappend E "$w: $mm mm is not a length the check measures"; continue }
        set cs [lmap c [dict keys $link::corners] { if {[string first $c $fig] < 0} continue; set c }]
        if {$kind eq "area" && ![llength $cs]} { set cs [lindex [dict keys $link::corners] 0] }
        if {[llength $cs] != 1} { lappend E "$w: names [llength $cs] corners"; continue }
        set c [lindex $cs 0]
        if {![regexp {^Transmitter} $fig]} { lappend E "$w: a link the check does not know (not the transmitter): `$fig'"; continue }
        if {[regexp {least-delay} $fig]} { set role least_delay; set lj ld } elseif {[regexp {least energy x delay} $fig]} { set role least_edp; set lj edp } else {
            lappend E "$w: no repeated line (least-delay or least energy x delay) named"; continue }
        set line ""
        dict for {key -} $K { lassign $key ro lk kl kc; if {$ro eq $role && $kl == $len && $kc eq $c} { set line $lk } }
        if {$line eq ""} { lappend E "$w: link-results.tsv has no $role line at $len $c"; continue }
        regexp {^(\S+) x (\d+)$} $line -> rcell rk
        # the line the row names, if it does: the chosen one
        if {[regexp {(sg13g2_\w+) x (\d+)} $fig -> nc nk] || [regexp {(\d+) x (sg13g2_\w+)} $fig -> nk nc]} {
            if {$nc ne $rcell || $nk != $rk} { lappend E "$w: names $nc x $nk, the $role line at $len $c is $line" }
        }
        # the measured cell
        if {![regexp {^([0-9.]+)x \(([0-9.]+) (\S+) against ([0-9.]+) (\S+)\)$} $meas -> rr a ua b ub]} { lappend E "$w: the measured cell `$meas' is not `Rx (A unit against B unit)'"; continue }
        set unit [dict get {energy pJ/bit delay ps rate Gb/s area um2} $kind]
        if {$ua ne $unit || $ub ne $unit} { lappend E "$w: units $ua, $ub, not $unit"; continue }
        set wj [expr {$kind eq "area" ? {} : [list $c/tx_$len $c/${lj}_$len]}]
        set M [readmeas $mdir $wj E]
        if {[llength $wj] && [dict size $M] != 2} continue
        switch $kind {
            energy - delay {
                set f [expr {$kind eq "energy" ? "energy_rate" : "delay_mean"}]
                set s [expr {$kind eq "delay" ? 1e3 : 1}]
                set ma [expr {$s * [dict get $M $c/tx_$len $f]}]; set mb [expr {$s * [dict get $M $c/${lj}_$len $f]}]
                set ta $tol($kind); set tb $tol($kind)
            }
            area {
                set row 0; set ma 0
                foreach cell {vl_wdrv_1 vl_sdrv_1 vl_rx_1} { lassign [lefarea $lef $cell] ar wd; set row [expr {$row + $wd}]; set ma [expr {$ma + $ar}] }
                set ma [expr {$ma + $row / $link::tap_pitch * [lindex [lefarea $lef vl_tap] 0]}]
                set mb [expr {$rk * [lindex [lefarea [kit::path sclef] $rcell] 0]}]
                if {![regexp {repeaters} $fig]} { set mb [expr {$mb + [lindex [lefarea [kit::path sclef] $link::receiver] 0]}] }
                set ta $tol(area); set tb $tol(area)
            }
            rate {
                foreach {who v j} [list "the transmitter's" $a $c/tx_$len "the line's" $b $c/${lj}_$len] {
                    set p [lsort -real -index 0 [dict get $M $j probes]]
                    if {[llength $p] != 2} { lappend E "$w: the check has [llength $p] probes of $j"; continue }
                    lassign $p at above
                    if {![lindex $at 1] || [lindex $above 1]} { lappend E "$w: the check's probes of $j do not bracket a maximum rate ($p)"; continue }
                    if {$v + [half $v] < [lindex $at 0] * (1 - 1e-9) || $v - [half $v] >= [lindex $above 0]} {
                        lappend E "$w: $who maximum rate $v Gb/s outside the check's \[[format %.6g [lindex $at 0]], [format %.6g [lindex $above 0]]) Gb/s"
                    }
                    set m($who) [lindex $at 0]; set u($who) [lindex $above 0]
                }
                if {[info exists m(the\ transmitter's)] && [info exists m(the\ line's)]} {
                    # the ratio of two figures each in [R, 1.1 R): within the ratio of the ranges' ends
                    set lo [expr {$m(the\ transmitter's) / $u(the\ line's)}]; set hi [expr {$u(the\ transmitter's) / $m(the\ line's)}]
                    if {$rr + [half $rr] < $lo || $rr - [half $rr] > $hi} { lappend E "$w: the ratio ${rr}x outside the check's \[[format %.4g $lo], [format %.4g $hi]\]" }
                }
                continue
            }
        }
        foreach {who v mv t} [list "the transmitter's" $a $ma $ta "the line's" $b $mb $tb] {
            if {abs($v - $mv) > $t * abs($mv) + [half $v]} { lappend E [format "%s: %s %s %s %s, the check %.6g (limit %.3g %%)" $w $who $kind $v $unit $mv [expr {100 * $t}]] }
        }
        set mr [expr {$ma / $mb}]
        if {abs($rr - $mr) > ($ta + $tb) * $mr + [half $rr]} { lappend E [format "%s: the ratio %sx, the check %.4g" $w $rr $mr] }
    }
    if {!$nlink} { lappend E "open-figures.md: no row of docs/reports/link.md" }
    return $E
}
set oftext [lc::slurp $repo/docs/open-figures.md]
if {[catch {openfigs $oftext $files $mdir $lef} ofbase]} { set ofbase [list "open-figures.md: the check could not run: $ofbase"] }
foreach x $ofbase { fail $x }
puts "docs/open-figures.md's link rows against the independent check: [expr {[llength $ofbase] ? "[llength $ofbase] failing" : "every figure held"}]"

# --- damage ---------------------------------------------------------------------------------------------
# the failures of a comparison beyond the committed one's
proc new {files {m ""} {l ""}} {
    global base mdir lef
    if {$m eq ""} { set m $mdir }; if {$l eq ""} { set l $lef }
    return [lmap x [lindex [check_all $files $m $l] 0] { if {$x in $base} continue; set x }]
}
# a copy of the committed results with a change: file key (kit cms tx), a line's fields matched by regexp
# re, the value made by the command prefix mk (called with the old value); returns the files dict
set ncopy 0
proc changed {key re mk {from ""}} {
    global files ncopy
    if {$from eq ""} { set from $files }
    set d copy[incr ncopy]; file mkdir $d
    set out {}
    foreach {k f} $from { file copy -force $f $d/; dict set out $k [file normalize $d/[file tail $f]] }
    set p [dict get $out $key]
    set lines [split [lc::slurp $p] \n]
    set i [lsearch -regexp $lines $re]
    if {$i < 0} { fail "damage: no line matches `$re' in [file tail $p]"; return $out }
    set f [split [lindex $lines $i] \t]
    set v [{*}$mk [lindex $f end]]
    if {$v eq ""} { set lines [lreplace $lines $i $i] } else { lset lines $i [join [lreplace $f end end $v] \t] }
    set h [open $p w]; puts -nonewline $h [join $lines \n]; close $h
    return $out
}
proc expect {what got want} {
    puts "$what: [expr {[llength $got] ? "caught ([join [lrange $got 0 2] {; }])" : "passes"}]"
    check {($want && [llength $got]) || (!$want && ![llength $got])} "$what: [expr {[llength $got] ? "caught" : "passed"}], expected the other"
}

# a copy of the measurements (their .M files) in folder dir
proc mcopy {dir} {
    global mdir
    foreach f [glob -nocomplain $mdir/*/*.M] {
        file mkdir $dir/[file tail [file dirname $f]]
        file copy $f $dir/[file tail [file dirname $f]]/
    }
    return [file normalize $dir]
}

# 1. the case c-report-x2 (tests/fixtures/c-report-x2/x2.patch) on a copy of docs/reports.  The patch
# was made against results that later runs of the bench have moved (its context no longer applies),
# so its damage is read from it and done to today's figures: each figure its results part changes
# (a `-' and a `+' line of one length, corner and figure) is multiplied by the patch's new / old.
# (Its link.md part is that file rewritten from the results: this check reads the results.)
set x2 {}
set fx ""
foreach l [split [lc::slurp $repo/tests/fixtures/c-report-x2/x2.patch] \n] {
    if {[regexp {^diff --git a/(\S+) } $l -> fx]} continue
    if {![string match docs/reports/*.tsv $fx] || ![regexp {^([-+])(\d+)\t(\S+)\t(\S+)\t(\S+)$} $l -> sg len c fig v]} continue
    dict set x2 [list [file tail $fx] $len $c $fig] $sg $v
}
check {[dict size $x2] == 2} "c-report-x2: the patch changes [dict size $x2] figures, not the two it did"
set x2files $files
dict for {key pm} $x2 {
    lassign $key tsv len c fig
    if {![dict exists $pm -] || ![dict exists $pm +]} { fail "c-report-x2: $key not changed from one value to another"; continue }
    set k [expr {[dict get $pm +] / double([dict get $pm -])}]
    puts "c-report-x2: $tsv $len $c $fig x [format %.4g $k]"
    set fk [dict get {link-results.tsv kit link-cms-results.tsv cms link-tx-results.tsv tx} $tsv]
    set x2files [changed $fk "^$len\t$c\t$fig\t" [list apply {{k v} {expr {$v * $k}}} $k] $x2files]
}
set x [new $x2files]
expect "c-report-x2 (6 mm typical transmitter: energy halved, maximum rate doubled)" $x 1
foreach fig {energy_rate max_rate} {
    check {[llength [lsearch -all -regexp $x "^link-tx-results.tsv: 6000 typ_1p20V_25C $fig:"]] == 1} "c-report-x2: $fig at 6000 typ_1p20V_25C not named alone"
}

# 2. garbled, missing, unknown
expect "a value garbled (cms 4000 typ unloaded_1000ns_0 = x0.5q)" [new [changed cms "^4000\ttyp_1p20V_25C\tunloaded_1000ns_0\t" {apply {{v} {return x0.5q}}}]] 1
expect "a row dropped (tx 6000 slow_1p08V_125C op1_far)" [new [changed tx "^6000\tslow_1p08V_125C\top1_far\t" {apply {{v} {return ""}}}]] 1
expect "a figure unknown to the check" [new [changed cms "^4000\ttyp_1p20V_25C\tdelay_rise\t" {apply {{v} {return "$v\n4000\ttyp_1p20V_25C\tdelay_rise2\t$v"}}}]] 1
expect "a sweep row garbled (not one the check re-simulates)" [new [changed kit "^sweep\tsg13g2_inv_2 x 1\t4000\t" {apply {{v} {return 0.5q}}}]] 1
set m2 [mcopy mcopy]
file delete $m2/typ_1p20V_25C/tx_6000.M
expect "a measurement missing (typ tx 6000)" [new $files $m2] 1
set m3 [mcopy mcopy3]
set h [open $m3/slow_1p20V_125C/cms_4000.M a]; puts $h "energy_rate 0.1 extra"; close $h
expect "a measurement line garbled" [new $files $m3] 1
# a job that cannot run
foreach {what args} [list "an unknown link" {typ_1p20V_25C/nolink_4000 run/j1 j1.M} "an unknown corner" {nocorner/tx_4000 run/j2 j2.M} \
        "a length not in tech/wire.tcl" {typ_1p20V_25C/tx_5000 run/j3 j3.M}] {
    set rc [catch {exec env KITCELLS=[pwd]/nokitcells tclsh $repo/tests/linkcheck.tcl {*}$args} out]
    check {$rc && ![file exists [lindex $args end]]} "linkcheck with $what: exit [expr {$rc ? 1 : 0}], expected a failure and no output"
}
set rc [catch {exec env KITCELLS=[pwd]/nokitcells tclsh $repo/tests/linkcheck.tcl typ_1p20V_25C/ld_4000 run/j4 j4.M} out]
check {$rc && [string match "*no netlist for sg13g2_*" $out] && ![file exists j4.M]} "linkcheck without the kit's cells: `$out'"

# 3. each tolerance at its limits, one figure of one row alone: the committed figure set to the
# check's value moved by k (x: times, +: plus, b: times the bound of the figure's tolerance)
proc mval {key} {
    global mdir
    set E {}
    set M [readmeas $mdir [list $key] E]
    if {[llength $E]} { fail [join $E {; }]; finish }
    return [dict get $M $key]
}
proc lims {label fkey re key fig how ks} {
    set d [mval $key]
    set m [expr {[string match ddd_* $fig] ? [dict get $d [expr {$fig eq "ddd_rate" ? "delay_prbs_worst" : "delay_prbs_worst_max"}]] - [dict get $d delay_mean] : [dict get $d [mname $fig]]}]
    foreach {k want} $ks {
        switch $how { x { set v [expr {$m * $k}] } + { set v [expr {$m + $k}] } }
        set got [new [changed $fkey $re [list apply {{v x} {return $v}} $v]]]
        expect "$label $how $k" $got $want
        check {!$want || [llength $got] == 1} "$label $how $k: [llength $got] failures, expected one"
    }
}
set dl $tol(delay)
lims "tx 6000 typ delay_mean" tx "^6000\ttyp_1p20V_25C\tdelay_mean\t" typ_1p20V_25C/tx_6000 delay_mean x [list [expr {1 + 1.1 * $dl}] 1 [expr {1 - 1.1 * $dl}] 1 [expr {1 + 0.9 * $dl}] 0 [expr {1 - 0.9 * $dl}] 0]
lims "ld 4000 slow_1p20V delay_rise" kit "^least_delay\t\[^\t\]*\t4000\tslow_1p20V_125C\tdelay_rise\t" slow_1p20V_125C/ld_4000 delay_rise x [list [expr {1 + 1.1 * $dl}] 1 [expr {1 + 0.9 * $dl}] 0]
lims "cms 6000 slow_1p08V energy_rate" cms "^6000\tslow_1p08V_125C\tenergy_rate\t" slow_1p08V_125C/cms_6000 energy_rate x [list [expr {1 + 1.1 * $tol(energy)}] 1 [expr {1 - 1.1 * $tol(energy)}] 1 [expr {1 + 0.9 * $tol(energy)}] 0 [expr {1 - 0.9 * $tol(energy)}] 0]
lims "tx 4000 typ op1_far" tx "^4000\ttyp_1p20V_25C\top1_far\t" typ_1p20V_25C/tx_4000 op1_far + {0.0011 1 -0.0011 1 0.0009 0 -0.0009 0}
lims "cms 4000 typ unloaded_5ns_1" cms "^4000\ttyp_1p20V_25C\tunloaded_5ns_1\t" typ_1p20V_25C/cms_4000 unloaded_5ns_1 + {0.0011 1 -0.0011 1 0.0009 0}
set d [mval slow_1p20V_125C/tx_6000]; set b [expr {$tol(current) * [dict get $d op1_irx] + $tol(floor)}]
lims "tx 6000 slow_1p20V op1_irx" tx "^6000\tslow_1p20V_125C\top1_irx\t" slow_1p20V_125C/tx_6000 op1_irx + [list [expr {1.1 * $b}] 1 [expr {-1.1 * $b}] 1 [expr {0.9 * $b}] 0 [expr {-0.9 * $b}] 0]
set d [mval typ_1p20V_25C/ld_6000]
set T [expr {1.0 / [lindex [lsort -real -index 0 [dict get $d probes]] 0 0]}]
lims "ld 6000 typ eye" kit "^least_delay\t\[^\t\]*\t6000\ttyp_1p20V_25C\teye\t" typ_1p20V_25C/ld_6000 eye + [list [expr {1.1 * $T / $tol(eye)}] 1 [expr {-1.1 * $T / $tol(eye)}] 1 [expr {0.9 * $T / $tol(eye)}] 0]
set d [mval typ_1p20V_25C/tx_6000]; set b [expr {$dl * ([dict get $d delay_prbs_worst] + [dict get $d delay_mean])}]
lims "tx 6000 typ ddd_rate" tx "^6000\ttyp_1p20V_25C\tddd_rate\t" typ_1p20V_25C/tx_6000 ddd_rate + [list [expr {1.1 * $b}] 1 [expr {-1.1 * $b}] 1 [expr {0.9 * $b}] 0]
lims "convergence_fine delay" kit "^convergence_fine\t\[^\t\]*\t6000\ttyp_1p20V_25C\tdelay\t" typ_1p20V_25C/ld_6000 delay x [list [expr {1 + 1.1 * $dl}] 1 [expr {1 + 0.9 * $dl}] 0]
lims "tx conv_fine_energy" tx "^6000\ttyp_1p20V_25C\tconv_fine_energy\t" typ_1p20V_25C/tx_6000 conv_fine_energy x [list [expr {1 - 1.1 * $tol(energy)}] 1 [expr {1 - 0.9 * $tol(energy)}] 0]
# a printed sweep configuration's delay
set sj [lsearch -inline -glob [lc::jobs [dict get $files kit]] {*/sw-*}]
if {![regexp {^(\w+)/sw-(\w+)-(\d+)_(\d+)$} $sj -> sc scell sk slen]} { fail "no printed sweep configuration among the check's jobs" } else {
    lims "sweep $scell x $sk $slen delay_mean" kit "^sweep\t$scell x $sk\t$slen\t$sc\tdelay_mean\t" $sj delay_mean x [list [expr {1 + 1.1 * $dl}] 1 [expr {1 - 0.9 * $dl}] 0]
}
# the maximum rate: [R, 1.1 R) holds, the committed R from the check's first probe
foreach {lk key fkey re} [list tx typ_1p20V_25C/tx_6000 tx "^6000\ttyp_1p20V_25C\tmax_rate\t" \
        edp slow_1p08V_125C/edp_4000 kit "^least_edp\t\[^\t\]*\t4000\tslow_1p08V_125C\tmax_rate\t"] {
    set p [lsort -real -index 0 [dict get [mval $key] probes]]
    set R [lindex $p 0 0]; set up [lindex $p 1 0]
    foreach {v want} [list [expr {$R * 0.999}] 1 [expr {$up * 1.0001}] 1 $R 0 [expr {$up * 0.999}] 0 [expr {2 * $R}] 1 [expr {0.5 * $R}] 1] {
        set got [new [changed $fkey $re [list apply {{v x} {return $v}} $v]]]
        expect "$lk $key max_rate [format %.6g $v] (probes at [format %.6g $R] and [format %.6g $up])" $got $want
    }
}
# the probes themselves: bits lost at R, or every bit received 10 % above it
foreach {i ok what} {0 0 "bits lost at the committed rate" 1 1 "every bit received 10 % above it"} {
    set m4 [mcopy mprobe$i]
    set f $m4/typ_1p20V_25C/tx_4000.M
    set t [lc::slurp $f]
    set pl [lindex [regexp -all -inline -line {^probe .*$} $t] $i]
    set h [open $f w]; puts -nonewline $h [string map [list $pl [lreplace $pl 2 2 $ok]] $t]; close $h
    expect "tx 4000 typ: $what" [new $files $m4] 1
}
# rate_ok flipped; a committed median and worst swapped (min for max)
expect "tx 4000 slow_1p20V rate_ok flipped" [new [changed tx "^4000\tslow_1p20V_125C\trate_ok\t" {apply {{v} {expr {!$v}}}}]] 1
set d [mval typ_1p20V_25C/tx_6000]
set sw [changed tx "^6000\ttyp_1p20V_25C\tdelay_prbs_worst\t" [list apply {{v x} {return $v}} [dict get $d delay_prbs_median]]]
expect "tx 6000 typ: median and worst swapped" [new [changed tx "^6000\ttyp_1p20V_25C\tdelay_prbs_median\t" [list apply {{v x} {return $v}} [dict get $d delay_prbs_worst]] $sw]] 1
# areas
expect "tx area x 1.0011" [new [changed tx "^-\t-\tarea\t" {apply {{v} {expr {$v * 1.0011}}}}]] 1
expect "kit least_delay area x 0.9989" [new [changed kit "^least_delay\t\[^\t\]*\t6000\ttyp_1p20V_25C\tarea\t" {apply {{v} {expr {$v * 0.9989}}}}]] 1
expect "kit least_delay area x 1.0009" [new [changed kit "^least_delay\t\[^\t\]*\t6000\ttyp_1p20V_25C\tarea\t" {apply {{v} {expr {$v * 1.0009}}}}]] 0

# 3b. docs/open-figures.md's link rows
proc ofexpect {what text want} {
    global files mdir lef
    if {[catch {openfigs $text $files $mdir $lef} E]} { set E [list "the check could not run: $E"] }
    if {$want eq ""} { check {![llength $E]} "open-figures, $what: [join $E {; }]" } else {
        check {[llength $E] && [llength [lsearch -all -not -regexp $E $want]] == 0} "open-figures, $what: expected faults matching `$want' alone, got: [join $E {; }]"
    }
    puts "open-figures, $what: [expr {[llength $E] ? [join $E {; }] : "passes"}]"
}
# the text with the measured cell of the row whose figure matches re set to cell
proc ofset {text re cell} {
    set out {}; set hit 0
    foreach l [split $text \n] {
        if {[regexp {^\|(.*)\|$} $l -> body]} {
            set c [lmap x [split $body |] {string trim $x}]
            if {[llength $c] == 4 && [regexp -- $re [lindex $c 0]]} { lset c 2 $cell; set l "| [join $c { | }] |"; incr hit }
        }
        lappend out $l
    }
    if {$hit != 1} { fail "open-figures damage: $hit rows match `$re'" }
    join $out \n
}
proc ofcell {text re} {
    foreach r [ofrows $text E] { if {[regexp -- $re [lindex $r 1]]} { return [lindex $r 3] } }
    return ""
}
# c-report-figures: its open-figures.md part, each number of a measured cell it changes done to
# today's cell as the factor new / old
set fx ""; set pm {}
foreach l [split [lc::slurp $repo/tests/fixtures/c-report-figures/figures.patch] \n] {
    if {[regexp {^diff --git a/(\S+) } $l -> fx]} continue
    if {$fx ne "docs/open-figures.md" || ![regexp {^([-+])(\|.*\|)$} $l -> sg row]} continue
    set c [lmap x [split [string range $row 1 end-1] |] {string trim $x}]
    dict set pm [lindex $c 0] $sg [lindex $c 2]
}
check {[dict size $pm] == 1} "c-report-figures: its open-figures.md part changes [dict size $pm] rows, not one"
set t $oftext
dict for {f ch} $pm {
    set re "^[regsub -all {[][()+*.?^$\\|{}]} $f {\\&}]$"
    set now [ofcell $t $re]
    set o [regexp -all -inline {[0-9]+\.[0-9]+} [dict get $ch -]]; set n [regexp -all -inline {[0-9]+\.[0-9]+} [dict get $ch +]]
    set k 0
    set new [regsub -all {[0-9]+\.[0-9]+} $now "\x01&\x01"]
    set parts {}
    foreach {txt num} [split $new \x01] {
        set x [lindex $o $k]; set y [lindex $n $k]; incr k
        if {$num ne "" && $x ne "" && $x != $y} { set num [format %.3f [expr {$num * $y / $x}]] }
        append parts $txt $num
    }
    set t [ofset $t $re $parts]
}
ofexpect "c-report-figures (the transmitter's energy and its ratio halved)" $t {^open-figures.md line \d+: (the transmitter's energy 0\.1|the ratio 0\.11)}
# each figure kind at its limits, one figure alone: the cell rewritten with the check's value moved by k
# x the limit (printed to 6 decimals: half a unit is 5e-7)
set mt [mval typ_1p20V_25C/tx_6000]; set ml [mval typ_1p20V_25C/ld_6000]
set er {^Transmitter .* energy per bit}; set dr {^Transmitter .* delay}; set ar {^Transmitter \+ receiver area}; set rr {^Transmitter .* maximum rate}
foreach {what re who} [list energy $er a delay $dr b] {
    set cell [ofcell $oftext $re]
    regexp {^([0-9.]+)x \(([0-9.]+) (\S+) against ([0-9.]+) (\S+)\)$} $cell -> r0 a0 u a1 -
    set f [expr {$what eq "energy" ? "energy_rate" : "delay_mean"}]; set s [expr {$what eq "delay" ? 1e3 : 1}]
    set m [expr {$s * [dict get [expr {$who eq "a" ? $mt : $ml}] $f]}]
    foreach {k want} {1.1 x -1.1 x 0.9 "" -0.9 ""} {
        set v [format %.6f [expr {$m * (1 + $k * $tol($what)) + ($k > 0 ? 1 : -1) * 5e-7}]]
        set c2 [expr {$who eq "a" ? "${r0}x ($v $u against $a1 $u)" : "${r0}x ($a0 $u against $v $u)"}]
        ofexpect "$what, [expr {$who eq "a" ? "the transmitter's" : "the line's"}] at $k x its limit" [ofset $oftext $re $c2] [expr {$want eq "" ? "" : "$what \[0-9.\]+ \\S+, the check"}]
    }
}
# the area: ours at its limits
set cell [ofcell $oftext $ar]
regexp {^([0-9.]+)x \(([0-9.]+) (\S+) against ([0-9.]+) (\S+)\)$} $cell -> r0 a0 u a1 -
set row 0; set ma 0
foreach c {vl_wdrv_1 vl_sdrv_1 vl_rx_1} { lassign [lefarea $lef $c] x wd; set row [expr {$row + $wd}]; set ma [expr {$ma + $x}] }
set ma [expr {$ma + $row / $link::tap_pitch * [lindex [lefarea $lef vl_tap] 0]}]
foreach {k want} {1.1 x -1.1 x 0.9 "" -0.9 ""} {
    set v [format %.6f [expr {$ma * (1 + $k * $tol(area)) + ($k > 0 ? 1 : -1) * 5e-7}]]
    ofexpect "area, the transmitter's at $k x its limit" [ofset $oftext $ar "${r0}x ($v $u against $a1 $u)"] [expr {$want eq "" ? "" : {area [0-9.]+ um2, the check}}]
}
# the ratio: at its limits (the measured ratio moved by k x the sum of the tolerances)
set cell [ofcell $oftext $er]
regexp {^([0-9.]+)x \(([0-9.]+) (\S+) against ([0-9.]+) (\S+)\)$} $cell -> r0 a0 u a1 -
set mr [expr {[dict get $mt energy_rate] / [dict get $ml energy_rate]}]
foreach {k want} {1.1 x -1.1 x 0.9 "" -0.9 ""} {
    set v [format %.6f [expr {$mr * (1 + $k * 2 * $tol(energy)) + ($k > 0 ? 1 : -1) * 5e-7}]]
    ofexpect "energy, the ratio at $k x its limit" [ofset $oftext $er "${v}x ($a0 $u against $a1 $u)"] [expr {$want eq "" ? "" : {the ratio}}]
}
# ours and the line's exchanged (the ratio inverted with them)
ofexpect "energy: the transmitter's and the line's exchanged" [ofset $oftext $er "[format %.3f [expr {1 / $r0}]]x ($a1 $u against $a0 $u)"] {energy|the ratio}
# the maximum rate: the transmitter's at the probes' ends
set cell [ofcell $oftext $rr]
regexp {^([0-9.]+)x \(([0-9.]+) (\S+) against ([0-9.]+) (\S+)\)$} $cell -> r0 a0 u a1 -
set p [lsort -real -index 0 [dict get $mt probes]]
set lo [lindex $p 0 0]; set up [lindex $p 1 0]
foreach {v want} [list [format %.6f [expr {$lo * 0.999}]] x [format %.6f [expr {$up * 1.0001}]] x [format %.6f $lo] "" [format %.6f [expr {$up * 0.999}]] ""] {
    ofexpect "maximum rate, the transmitter's $v Gb/s (probes at [format %.6g $lo] and [format %.6g $up])" [ofset $oftext $rr "${r0}x ($v $u against $a1 $u)"] [expr {$want eq "" ? "" : {maximum rate .* outside|the ratio}}]
}
ofexpect "maximum rate doubled" [ofset $oftext $rr "[format %.3f [expr {2 * $r0}]]x ([format %.2f [expr {2 * $a0}]] $u against $a1 $u)"] {maximum rate .* outside|the ratio}
# garbled, unknown, dropped
ofexpect "a measured cell garbled" [ofset $oftext $er "0.236x (0.202q pJ/bit against 0.857 pJ/bit)"] {is not `Rx}
ofexpect "a link figure the check does not know" [string map {"maximum rate, 6 mm" "jitter, 6 mm"} $oftext] {does not know}
ofexpect "a row without its corner" [string map {"energy per bit at 1 Gb/s, 6 mm Metal3, typ_1p20V_25C" "energy per bit at 1 Gb/s, 6 mm Metal3"} $oftext] {corners}
ofexpect "a row naming another line" [string map {"(sg13g2_inv_16 x 8)" "(sg13g2_inv_16 x 5)"} $oftext] {names sg13g2_inv_16 x 5}
ofexpect "no link row" [join [lsearch -all -inline -not [split $oftext \n] "*docs/reports/link.md |"] \n] {no row of docs/reports/link.md}
ofexpect "no table" "" {no table rows|no row of}

# 4. the least claims, the judge, the median and the greatest, on unequal inputs in both orders
set a [list A [dict create delay_mean 1.0 energy_rate 2.0 rate_ok 1]]
set b [list B [dict create delay_mean 1.1 energy_rate 1.0 rate_ok 1]]
foreach {role line others want} [list least_delay $a [list $b] "" least_delay $b [list $a] x least_edp $b [list $a] "" least_edp $a [list $b] x] {
    set why [least $role $line $others]
    check {($want eq "" && $why eq "") || ($want ne "" && $why ne "")} "least $role [lindex $line 0] against [lindex $others 0 0]: `$why'"
}
foreach {L g m} {{1 3 2} 3 2 {3 1 2} 3 2 {2 1} 2 1.5 {1 2} 2 1.5} {
    check {[lc::greatest $L] == $g && [lc::median $L] == $m} "greatest/median of {$L}: [lc::greatest $L], [lc::median $L]"
}
check {[llength [lc::prbs7]] == 127 && [llength [lsearch -all [lc::prbs7] 1]] == 64} "PRBS-7: not 127 bits with 64 ones"
# a link answering every input edge D later, sampled finely: every bit received, median D; one answer
# removed: bits lost
proc synthetic {bits T D drop} {
    set seq [concat $bits $bits [lrange $bits 0 1]]
    set edges {}
    for {set i 1} {$i < [llength $seq]} {incr i} { if {[lindex $seq $i] != [lindex $seq $i-1]} { lappend edges [expr {$i * $T + 0.01}] [lindex $seq $i] } }
    set tv {}; set vv {}
    set lvl [lindex $seq 0]; set j 0
    for {set t 0.0} {$t < ([llength $seq] + 2) * $T + $D} {set t [expr {$t + $T / 50.0}]} {
        while {$j < [llength $edges] && [lindex $edges $j] + $D <= $t} { if {$j / 2 != $drop} { set lvl [lindex $edges $j+1] }; incr j 2 }
        lappend tv $t; lappend vv [expr {$lvl ? 1.2 : 0.0}]
    }
    return [list $tv $vv $edges]
}
set bits [lc::prbs7]
lassign [synthetic $bits 1.0 0.5 -1] tv vv edges
set j [lc::judge $tv $vv $edges $bits 1.0 127.0 1.2 0 0.02]
check {[dict get $j ok] && abs([dict get $j median] - 0.5) < 0.03 && [dict get $j eye] > 0.9} "the judge on a clean delayed copy: $j"
lassign [synthetic $bits 1.0 0.5 80] tv vv edges
set j [lc::judge $tv $vv $edges $bits 1.0 127.0 1.2 0 0.02]
check {![dict get $j ok]} "the judge on a copy missing one answer: $j"
finish
