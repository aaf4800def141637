#!/usr/bin/env tclsh
# The independent link check's bench: one link at one length and corner measured again, with decks,
# a wire, a PRBS source, a bit judge and an energy integral of its own: no code of the link bench that
# wrote docs/reports/link*.tsv (link/).  It reads numbers only: the wire's geometry and sources, the
# corners and the bench's settings in tech/wire.tcl (where they live), the kit paths in tech/kit.tcl,
# and from the committed results which of the kit's lines to measure and the rate they call the
# maximum.  tests/stage1/link_independent.tcl sets what it writes against every figure of the results.
#   tclsh tests/linkcheck.tcl -list              the jobs, one a line: CORNER/LINK_LENGTH
#   tclsh tests/linkcheck.tcl -kitcells          the kit's cells it uses (for tests/linkcheck_kit.tcl)
#   tclsh tests/linkcheck.tcl JOB RUNDIR OUT     measure one
# LINK: ld or edp (the kit's least-delay or least energy x delay line: link-results.tsv), cms
# (vl_wdrv_1 -> vl_rx_1: link-cms-results.tsv), tx (vl_wdrv_1 + vl_sdrv_1 -> vl_rx_1:
# link-tx-results.tsv), or sw-CELL-K, a configuration of the kit line's sweep that the report prints
# (its five fastest and five of least energy x delay a length: the step and the PRBS at link::rate).
# env: KITCELLS, the kit cells' netlists (tests/linkcheck_kit.tcl); our cells from build/ext.
# OUT: `figure value' lines (V, A, ns, pJ per bit, Gb/s) and `probe RATE OK LOST' lines (the PRBS at
# the committed maximum rate and 10 % above it; at link::rate_lo where the maximum is committed as 0),
# written whole or not at all.  A run that fails or a
# value it cannot read ends the job with status 1.
#
# What it does, and where it differs from the link bench:
# - the wire: r and c worked out here from the kit's files that tech/wire.tcl names; 16 pi sections a
#   mm (LINK-SPEC), each section's C in halves at its ends;
# - every cell on a supply source of its own; the energy is the sum of ngspice's `meas integ' of each
#   counted source over one PRBS period (the link bench integrates its samples in Tcl);
# - PRBS-7 (x^7 + x^6 + 1) from its recurrence b[n] = b[n-6] xor b[n-7]; 64 bits of the period's tail
#   played before it (the link bench: 40 ns);
# - step delays by ngspice `meas', each hold doubled until the line's ends and the output are within
#   link::settle of their DC operating points (LINK-SPEC's `settled');
# - each PRBS run's bits judged here from the output's samples (LINK-SPEC: the window's centre, the
#   10/90 % level within the window, transitions in number and polarity), the eye on 256 offsets a
#   bit (the link bench: 64).
set lc_repo [file dirname [file dirname [file normalize [info script]]]]
source $lc_repo/tech/kit.tcl
source $lc_repo/tech/wire.tcl

namespace eval lc {
    namespace export die slurp rows rc wire netlist inst prbs7 greatest median sample judge
    variable repo $::lc_repo
    # (an error: the job's tclsh ends with status 1 and the message; a test that calls these catches it)
    proc die {msg} { error "linkcheck: $msg" }
    proc slurp {f} { if {[catch {open $f} h]} { die "cannot read $f" }; set t [read $h]; close $h; return $t }
    # the data lines of a results file, each a list of its tab-separated fields
    proc rows {file} {
        set R {}
        foreach l [split [slurp $file] \n] { if {$l ne "" && [string index $l 0] ne "#"} { lappend R [split $l \t] } }
        return [lrange $R 1 end]
    }

    # --- the wire ----------------------------------------------------------------------------------
    # the line of a kit file that tech/wire.tcl's sources name for key: {index lines file}
    proc kitline {key} {
        lassign [dict get $wire::sources $key] rel pat
        set lines [split [slurp [file join [kit::root] $rel]] \n]
        set n [lsearch -regexp $lines $pat]
        if {$n < 0} { die "$rel: nothing matches `$pat'" }
        return [list $n $lines $rel]
    }
    # {r c}: ohm/um at temp C (the sheet resistance over the width, the kit's TC1 about tnom), fF/um (the
    # pattern row at our spacing: coupling plus fringe, pF/um, on each of two sides)
    proc rc {temp} {
        lassign [kitline rsheet] n lines rel
        if {![regexp {RPSQ=([0-9.]+)} [lindex $lines $n] -> rpsq]} { die "$rel: no RPSQ on line [expr {$n + 1}]" }
        lassign [kitline tc1] n lines rel
        if {![regexp {TC1=([-0-9.eE+]+)} [lindex $lines $n] -> tc1]} { die "$rel: no TC1 on line [expr {$n + 1}]" }
        lassign [kitline cpat] n lines rel
        for {set i [expr {$n + 1}]} {$i < [llength $lines] && [lindex $lines $i] ne "END DIST"} {incr i} {
            set row [lindex $lines $i]
            if {[llength $row] >= 3 && [string is double -strict [lindex $row 0]] && abs([lindex $row 0] - $wire::space) < 1e-9} {
                return [list [expr {$rpsq / $wire::width * (1 + $tc1 * ($temp - $wire::tnom))}] [expr {2e3 * ([lindex $row 1] + [lindex $row 2])}]]
            }
        }
        die "$rel: no row for a spacing of $wire::space after line [expr {$n + 1}]"
    }
    # the wire from a to b, len um, r ohm/um, c fF/um: card lines, per_mm pi sections a mm
    proc wire {name a b len r c {per_mm 16}} {
        set N [expr {max(1, int(round($len * $per_mm / 1000.0)))}]
        set R [expr {$r * $len / $N}]; set Ch [expr {$c * $len / $N / 2.0}]
        set L {}
        for {set i 1} {$i <= $N} {incr i} {
            set p [expr {$i == 1 ? $a : "${name}_[expr {$i - 1}]"}]; set q [expr {$i == $N ? $b : "${name}_$i"}]
            lappend L "R${name}_$i $p $q $R" "C${name}_${i}p $p 0 ${Ch}f" "C${name}_${i}q $q 0 ${Ch}f"
        }
        return $L
    }

    # --- cells ---------------------------------------------------------------------------------------
    # the check's own reading of a netlist's first subcircuit: {name ports}, as SPICE reads it (comment
    # and blank lines dropped, a `+' line continuing the one before, the ports ending at any parameters)
    proc subckt {text} {
        set joined ""
        foreach l [split $text \n] {
            if {[string index $l 0] eq "*" || [string trim $l] eq ""} continue
            append joined [expr {[string index $l 0] eq "+" ? " [string range $l 1 end]" : "\n$l"}]
        }
        foreach l [split $joined \n] {
            set w [regexp -all -inline {\S+} $l]
            if {![string equal -nocase [lindex $w 0] .subckt] || [llength $w] < 2} continue
            set p {}
            foreach x [lrange $w 2 end] { if {[string equal -nocase $x params:] || [string first = $x] >= 0} break; lappend p $x }
            return [list [lindex $w 1] $p]
        }
        error "no .subckt statement"
    }
    # a cell's netlist: the kit's from KITCELLS, ours from the build's extraction
    proc netlist {cell} {
        variable repo
        set f [expr {[string match sg13g2_* $cell] ? "$::env(KITCELLS)/$cell.spice" : "$repo/build/ext/$cell/$cell.pex.spice"}]
        if {![file exists $f]} { die "no netlist for $cell ($f)" }
        return $f
    }
    # an instance card of cell (its .subckt's ports by name from pins: each must be given) and the
    # subcircuit's name
    proc inst {name cell pins} {
        set f [netlist $cell]
        if {[catch {subckt [slurp $f]} sp]} { die "$f: $sp" }
        lassign $sp sub ports
        set nodes {}
        foreach p $ports {
            if {![dict exists $pins $p]} { die "$cell: its port $p is not connected" }
            lappend nodes [dict get $pins $p]
        }
        return "X$name $nodes $sub"
    }

    # --- PRBS and the judge ---------------------------------------------------------------------------
    # one period of PRBS-7, x^7 + x^6 + 1: b[n] = b[n-6] xor b[n-7] after seven ones
    proc prbs7 {} {
        set b {1 1 1 1 1 1 1}
        for {set n 7} {$n < 7 + 127} {incr n} { lappend b [expr {[lindex $b $n-6] ^ [lindex $b $n-7]}] }
        return [lrange $b 7 end]
    }
    # the greatest of a list, and its median
    proc greatest {L} { set m [lindex $L 0]; foreach x $L { if {$x > $m} { set m $x } }; return $m }
    proc median {L} {
        set s [lsort -real $L]; set n [llength $s]
        return [expr {$n % 2 ? [lindex $s [expr {$n / 2}]] : ([lindex $s [expr {$n / 2 - 1}]] + [lindex $s [expr {$n / 2}]]) / 2.0}]
    }
    # the samples (tv ns, vv V, tv rising) at x, linear between them; i: a moving index (a variable)
    proc sample {tv vv x ivar} {
        upvar 1 $ivar i
        set n [llength $tv]
        while {$i > 0 && [lindex $tv $i] > $x} { incr i -1 }
        while {$i < $n - 2 && [lindex $tv $i+1] <= $x} { incr i }
        set a [lindex $tv $i]; set b [lindex $tv $i+1]
        return [expr {[lindex $vv $i] + ([lindex $vv $i+1] - [lindex $vv $i]) * ($x - $a) / ($b - $a)}]
    }
    # The bits of a PRBS run judged from the output's samples (tv ns, vv V), the run starting settled.
    # edges: the input's transitions in order, {time of the 50 % point, new level} each; bits: the
    # measured period's bits, from P0 (ns), T the bit time; inv: 1 where the output is the input's
    # complement.  Returns a dict: ok, lost (bits; all of them where the transitions do not match),
    # median and worst delay of the measured period's transitions, eye (ns at the 10/90 % levels), why.
    proc judge {tv vv edges bits T P0 vdd inv edge} {
        set nb [llength $bits]; set P [expr {$nb * $T}]
        set half [expr {$vdd / 2.0}]
        set X {}
        for {set i 1} {$i < [llength $tv]} {incr i} {
            set a [lindex $vv $i-1]; set b [lindex $vv $i]
            if {($a < $half) != ($b < $half)} {
                set ta [lindex $tv $i-1]
                lappend X [list [expr {$ta + ($half - $a) * ([lindex $tv $i] - $ta) / ($b - $a)}] [expr {$b >= $half}]]
            }
        }
        # the output's k-th crossing answers the input's k-th transition: after it, in the direction it
        # calls for, none missing and none added
        set why {}
        set IN {}; foreach {t lvl} $edges { lappend IN [list $t [expr {$lvl ^ $inv}]] }
        if {[llength $X] != [llength $IN]} { lappend why "[llength $X] output transitions against [llength $IN] input ones" }
        set D {}
        foreach x $IN y [lrange $X 0 [expr {[llength $IN] - 1}]] {
            if {$y eq "" || [lindex $y 1] != [lindex $x 1] || [lindex $y 0] <= [lindex $x 0]} {
                lappend why "the input's transition at [format %.3f [lindex $x 0]] ns has no answer in order"
                break
            }
            if {[lindex $x 0] >= $P0 && [lindex $x 0] < $P0 + $P} { lappend D [expr {[lindex $y 0] - [lindex $x 0]}] }
        }
        if {[llength $why] || ![llength $D]} { return [dict create ok 0 lost $nb median 0 worst 0 eye 0 why $why] }
        set med [median $D]
        # each bit's window [t_i + D, t_i + D + T] (t_i its start's 50 % point): the centre on the right
        # side of VDD/2, the 10/90 % level reached within it; the eye: the longest run of offsets (256 a
        # bit) at which every bit is past its 10/90 % level
        set m 256
        set good [lrepeat $m 1]
        set lost 0; set idx 0
        for {set b 0} {$b < $nb} {incr b} {
            set want [expr {[lindex $bits $b] ^ $inv}]
            set t0 [expr {$P0 + $b * $T + $edge / 2.0 + $med}]
            set reached 0; set centre 1
            for {set s 0} {$s <= $m} {incr s} {
                set v [sample $tv $vv [expr {$t0 + $T * $s / $m}] idx]
                set past [expr {$want ? $v >= 0.9 * $vdd : $v <= 0.1 * $vdd}]
                if {$past} { set reached 1 } elseif {$s < $m} { lset good $s 0 }
                if {2 * $s == $m && ($v > $half) != $want} { set centre 0 }
            }
            if {!$reached || !$centre} {
                incr lost
                if {[llength $why] < 3} { lappend why "bit $b: [expr {!$centre ? "wrong at its window's centre" : "short of its 10/90 % level"}]" }
            }
        }
        set run 0; set best 0
        foreach g $good { if {$g} { incr run; if {$run > $best} { set best $run } } else { set run 0 } }
        return [dict create ok [expr {!$lost}] lost $lost median $med worst [greatest $D] eye [expr {$best * $T / $m}] why $why]
    }

    # --- the jobs ------------------------------------------------------------------------------------
    # every job: the four links at each length and link corner, and the sweep's printed configurations
    # (the report's choice: of those receiving every bit at link::rate, the five fastest and the five
    # of least delay x energy, a length) at the sweep's corner
    proc jobs {{kitres ""}} {
        variable repo
        if {$kitres eq ""} { set kitres $repo/docs/reports/link-results.tsv }
        set J {}
        foreach c [dict keys $link::corners] { foreach l {ld edp cms tx} { foreach len $wire::lengths { lappend J $c/${l}_$len } } }
        # (the chosen lines are measured as ld and edp)
        set S {}; set chosen {}
        foreach r [rows $kitres] {
            lassign $r role lk len c fig v
            if {$role eq "sweep"} { dict set S $c $len $lk $fig $v }
            if {$role in {least_delay least_edp}} { dict set chosen $c $len $lk 1 }
        }
        dict for {c byl} $S {
            dict for {len byk} $byl {
                set ok {}
                dict for {lk f} $byk {
                    foreach k {delay_mean energy_rate rate_ok} { if {![dict exists $f $k]} { die "link-results.tsv: sweep $lk $len $c has no $k" } }
                    foreach k {delay_mean energy_rate rate_ok} { if {![string is double -strict [dict get $f $k]]} { die "link-results.tsv: sweep $lk $len $c $k `[dict get $f $k]'" } }
                    if {[dict get $f rate_ok] == 1} { lappend ok [list $lk [dict get $f delay_mean] [expr {[dict get $f delay_mean] * [dict get $f energy_rate]}]] }
                }
                foreach x [concat [lrange [lsort -real -index 1 $ok] 0 4] [lrange [lsort -real -index 2 $ok] 0 4]] {
                    if {![regexp {^(sg13g2_\w+) x (\d+)$} [lindex $x 0] -> cell k]} { die "link-results.tsv: a sweep line `[lindex $x 0]'" }
                    if {![dict exists $chosen $c $len [lindex $x 0]]} { lappend J $c/sw-$cell-${k}_$len }
                }
            }
        }
        return [lsort -unique $J]
    }
}
if {!([info exists argv0] && [file normalize $argv0] eq [file normalize [info script]])} return

# ================================ one job ================================================================
namespace import lc::*
if {$argv eq "-list"} { puts [join [lc::jobs] \n]; exit }
if {$argv eq "-kitcells"} { puts [lsort -unique [concat $link::repeaters $link::receiver $link::latch]]; exit }
if {[llength $argv] != 3} { puts stderr "usage: linkcheck.tcl -list | JOB RUNDIR OUT"; exit 1 }
lassign $argv job rundir out
kit::require mosmodels spiceinit
if {![regexp {^(\w+)/(ld|edp|cms|tx|sw-(sg13g2_\w+)-(\d+))_(\d+)$} $job -> corner what cell k len]} { die "`$job': not CORNER/LINK_LENGTH" }
if {![dict exists $link::corners $corner]} { die "no link corner $corner in tech/wire.tcl" }
if {$len ni $wire::lengths} { die "no length $len in tech/wire.tcl" }
lassign [dict get $link::corners $corner] section vdd temp
lassign [lc::rc $temp] rw cw
set edge $link::edge
set cms [expr {$what in {cms tx}}]

# the committed figures this job needs: the kit line of the role, the rate called the maximum
set reports $lc::repo/docs/reports
set R ""
switch -glob -- $what {
    ld - edp {
        set role [dict get {ld least_delay edp least_edp} $what]
        foreach r [rows $reports/link-results.tsv] {
            lassign $r ro lk l c fig v
            if {$ro eq $role && $l eq $len && $c eq $corner} { set line $lk; if {$fig eq "max_rate"} { set R $v } }
        }
        if {![info exists line] || ![regexp {^(sg13g2_\w+) x (\d+)$} $line -> cell k]} { die "link-results.tsv names no $role line at $len um, $corner" }
    }
    cms - tx {
        foreach r [rows $reports/[dict get {cms link-cms-results.tsv tx link-tx-results.tsv} $what]] {
            lassign $r l c fig v
            if {$l eq $len && $c eq $corner && $fig eq "max_rate"} { set R $v }
        }
    }
}
if {$what in {ld edp cms tx} && (![string is double -strict $R] || $R < 0)} { die "no maximum rate committed for $what at $len um, $corner" }

# --- the link between lin (its input) and lout (the receiver's output); a supply node a cell group -----
set body {}; set supplies {}
if {$cms} {
    set drivers [expr {$what eq "cms" ? {vl_wdrv_1} : {vl_wdrv_1 vl_sdrv_1}}]
    foreach d $drivers {
        lappend body [inst $d $d [dict create A lin Y near VDD vdd_$d VSS 0]]
        lappend supplies $d
    }
    lappend body {*}[wire w near far $len $rw $cw]
    set inverting 0
} else {
    # k equal segments, a repeater before each
    set yo [expr {[string match *_inv_* $cell] ? "Y" : "X"}]
    set seg [expr {double($len) / $k}]
    for {set i 1} {$i <= $k} {incr i} {
        set a [expr {$i == 1 ? "lin" : "s[expr {$i - 1}]"}]
        lappend body [inst rep$i $cell [dict create A $a $yo r$i VDD vdd_rep VSS 0]]
        lappend body {*}[wire w$i r$i [expr {$i == $k ? "far" : "s$i"}] $seg $rw $cw]
    }
    lappend supplies rep
    set inverting [expr {(([string match *_inv_* $cell] ? $k : 0) + 1) % 2}]
}
set rxcell [expr {$cms ? "vl_rx_1" : $link::receiver}]
lappend body [inst rx $rxcell [dict create A far Y lout VDD vdd_rx VSS 0]]
lappend supplies rx
# the latch the receiver drives: gate closed, its supply not counted
lappend body [inst lat $link::latch [dict create D lout GATE 0 Q q VDD vlat VSS 0]] "Vlat vlat 0 $vdd"
foreach s $supplies { lappend body "Vdd_$s vdd_$s 0 $vdd" }

# --- ngspice ----------------------------------------------------------------------------------------------
set nrun 0
# a deck (card lines, and the .control block's commands) run in a folder of its own; returns the log.
# The netlists of every instance's subcircuit are included.
proc spice {tag cards control} {
    global rundir section temp nrun
    set dir $rundir/$tag
    file delete -force $dir; file mkdir $dir
    file copy [kit::path spiceinit] $dir/.spiceinit
    set inc [lsort -unique [lmap l $cards {if {[regexp {^X\S+ .* (\S+)$} $l -> sub]} {string cat ".include [netlist [regsub {^ctx_} $sub {}]]"} else continue}]]
    set f [open $dir/check.sp w]
    puts $f [join [list "* linkcheck $tag" ".lib [kit::path mosmodels] $section" ".temp $temp" {*}$inc {*}$cards \
        ".control" "set num_threads=1" {*}$control "quit" ".endc" ".end"] \n]
    close $f
    incr nrun
    if {[catch {exec env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 sh -c "cd '$dir' && exec ngspice -b check.sp > log 2>&1"}]} {
        die "ngspice failed in $dir: [lindex [regexp -inline -line {^.*(rror|abort).*$} [slurp $dir/log]] 0]"
    }
    return [slurp $dir/log]
}
# the `name = value' lines of a log for the names asked; one missing ends the job
proc values {log names where} {
    set r {}
    foreach n $names {
        if {![regexp -line -nocase "^\\s*[string map {( \\( ) \\)} $n]\\s*=\\s*(\[-+0-9.eE\]+)" $log -> v]} { die "$where: no value for $n" }
        dict set r $n $v
    }
    return $r
}
set F {}
proc put {fig v} { global F; dict set F $fig $v }

# --- DC: the operating points, input low and high (a dc sweep of two points) ------------------------------
set nodes [expr {$cms ? {near far lout} : {far lout}}]
set C {}
foreach in {0 1} {
    set at [expr {$in * $vdd}]
    foreach n $nodes { lappend C "meas dc v${in}_$n find v($n) at=$at" }
    foreach s $supplies { lappend C "meas dc i${in}_$s find i(vdd_$s) at=$at" }
}
set dcv [values [spice dc [concat $body [list "Vin lin 0 0" ".dc Vin 0 $vdd $vdd"]] [linsert $C 0 run]] [lmap c $C {lindex $c 2}] dc]
foreach in {0 1} {
    foreach n $nodes { set op($in,$n) [dict get $dcv v${in}_$n] }
    foreach s $supplies { set op($in,$s) [expr {-[dict get $dcv i${in}_$s]}] }
}
if {$cms} {
    # named as the link bench names them: idrv the first driver's current, idrv2 the second's
    foreach in {0 1} {
        foreach n $nodes { put op${in}_$n $op($in,$n) }
        set j 0
        foreach d $drivers { put op${in}_idrv[expr {[incr j] > 1 ? $j : ""}] $op($in,$d) }
        put op${in}_irx $op($in,rx)
    }
}

# --- the step: 0 -> 1 at ts, -> 0 at ts + H; H doubled (at most 3 times) until settled ---------------------
set ts 2.0
for {set H 20.0; set try 0} {1} {set H [expr {2 * $H}]} {
    set t1 [expr {$ts + $H}]; set tend [expr {$ts + 2 * $H}]
    set C {run}; set names {}
    foreach n [expr {$cms ? {lout far} : {lout}}] {
        foreach {e t0} [list rise $ts fall $t1] {
            lappend C "meas tran d_${n}_$e trig at=[expr {$t0 + $edge / 2}]n targ v($n) val=[expr {$vdd / 2.0}] cross=1 td=${t0}n"
            lappend names d_${n}_$e
        }
    }
    foreach n $nodes { lappend C "meas tran end1_$n find v($n) at=${t1}n" "meas tran end0_$n find v($n) at=${tend}n"; lappend names end1_$n end0_$n }
    set pwl "0 0 ${ts}n 0 [expr {$ts + $edge}]n $vdd ${t1}n $vdd [expr {$t1 + $edge}]n 0"
    set sv [values [spice step [concat $body [list "Vin lin 0 PWL($pwl)" ".tran 2p [expr {$tend + 0.1}]n 0 10p"]] $C] $names step]
    set off {}
    foreach n $nodes { foreach in {0 1} {
        set d [expr {[dict get $sv end${in}_$n] - $op($in,$n)}]
        if {abs($d) > $link::settle} { lappend off [format "%s %+.2f mV off at the end of the %s hold" $n [expr {1e3 * $d}] [expr {$in ? "high" : "low"}]] }
    } }
    if {![llength $off]} break
    if {[incr try] > 3} { die "step: not settled with a hold of $H ns: [join $off {; }]" }
}
put step_hold $H
foreach e {rise fall} { put delay_$e [expr {1e9 * [dict get $sv d_lout_$e]}] }
put delay_mean [expr {([dict get $F delay_rise] + [dict get $F delay_fall]) / 2.0}]
if {$cms} { foreach e {rise fall} { put far_$e [expr {1e9 * [dict get $sv d_far_$e]}] } }

# --- PRBS -----------------------------------------------------------------------------------------------
set bits [prbs7]
set lead 64   ;# bits of the period's tail before it: 20 ns and more at these rates (the lines settle in 10)
# a PRBS run at rate (Gb/s): the measured period after the lead, two bits after it, then time for the last
# edges to arrive; returns judge's dict with the energy (pJ/bit) added
proc prbs {tag rate} {
    global body vdd edge bits lead supplies rundir inverting F
    set T [expr {1.0 / $rate}]; set nb [llength $bits]
    set P0 [expr {$lead * $T}]; set P [expr {$nb * $T}]
    set seq [concat [lrange $bits end-[expr {$lead - 1}] end] $bits [lrange $bits 0 1]]
    set pwl [list 0 [expr {[lindex $seq 0] * $vdd}]]
    set edges {}
    for {set i 1} {$i < [llength $seq]} {incr i} {
        if {[lindex $seq $i] != [lindex $seq $i-1]} {
            lappend pwl [expr {$i * $T}] [expr {[lindex $seq $i-1] * $vdd}] [expr {$i * $T + $edge}] [expr {[lindex $seq $i] * $vdd}]
            lappend edges [expr {$i * $T + $edge / 2.0}] [lindex $seq $i]
        }
    }
    set tend [expr {$P0 + $P + 2 * $T + 4 * (2.0 + [dict get $F delay_mean])}]
    # LINK-SPEC's bound on the step: T/40, and at most 20 ps
    set step [expr {min(0.02, $T / 40.0)}]
    set C {run}
    foreach s $supplies { lappend C "meas tran q_$s integ i(vdd_$s) from=${P0}n to=[expr {$P0 + $P}]n" }
    lappend C "set wr_singlescale" "wrdata wave.txt v(lout)"
    set log [spice $tag [concat $body [list "Vin lin 0 PWL([join [lmap {t v} $pwl {format "%.6gn %.6g" $t $v}] { }])" \
        [format ".tran %.6gn %.6gn 0 %.6gn" [expr {$step / 4}] $tend $step]]] $C]
    set energy 0.0
    dict for {s q} [values $log [lmap s $supplies {string cat q_$s}] $tag] { set energy [expr {$energy - $q * $vdd * 1e12 / $nb}] }
    set tv {}; set vv {}
    foreach l [split [string trim [slurp $rundir/$tag/wave.txt]] \n] {
        if {[llength $l] != 2 || ![string is double -strict [lindex $l 0]] || ![string is double -strict [lindex $l 1]]} { die "$tag: a line of wave.txt not read: `$l'" }
        lappend tv [expr {[lindex $l 0] * 1e9}]; lappend vv [lindex $l 1]
    }
    if {[llength $tv] < 100} { die "$tag: [llength $tv] samples" }
    file delete $rundir/$tag/wave.txt
    set j [judge $tv $vv $edges $bits $T $P0 $vdd $inverting $edge]
    dict set j energy $energy
    return $j
}
set r [prbs prbs_rate $link::rate]
put rate_ok [dict get $r ok]; put lost_rate [dict get $r lost]; put energy_rate [dict get $r energy]
put delay_prbs_median [dict get $r median]; put delay_prbs_worst [dict get $r worst]; put eye_rate [dict get $r eye]
if {![dict get $r ok]} { puts "at $link::rate Gb/s: [join [dict get $r why] {; }]" }

# --- the committed maximum rate: its figures there, and the probe 10 % above it -----------------------------
set probes {}
if {$R ne "" && $R > 0} {
    set r [prbs prbs_max $R]
    put energy_max [dict get $r energy]; put delay_prbs_median_max [dict get $r median]
    put delay_prbs_worst_max [dict get $r worst]; put eye [dict get $r eye]
    lappend probes [list $R [dict get $r ok] [dict get $r lost]]
    set r [prbs prbs_above [expr {1.1 * $R}]]
    lappend probes [list [expr {1.1 * $R}] [dict get $r ok] [dict get $r lost]]
} elseif {$R ne ""} {
    # a maximum committed as 0, below the bisection's range: its low end must lose bits
    set r [prbs prbs_lo $link::rate_lo]
    lappend probes [list $link::rate_lo [dict get $r ok] [dict get $r lost]]
}

# --- the current-mode cells alone: the receiver's termination, the weak driver unterminated ---------------
if {$cms} {
    set v [values [spice rxalone [list [inst rx vl_rx_1 [dict create A a Y y VDD vdd VSS 0]] "Vdd vdd 0 $vdd" ".op"] {run "print v(a) i(vdd)"}] {v(a) i(vdd)} rxalone]
    put rx_vterm [dict get $v v(a)]; put rx_irest [expr {-[dict get $v i(vdd)]}]
}
if {$what eq "cms"} {
    # vl_wdrv_1 alone on the wire's whole capacitance: DC levels and supply current with the input low
    # and high; the level t ns after each input edge, from the other level's operating point
    set cards [list [inst drv vl_wdrv_1 [dict create A a Y y VDD vdd VSS 0]] "Cy y 0 [expr {$cw * $len}]f" "Vdd vdd 0 $vdd"]
    set v [values [spice open_dc [concat $cards [list "Vin a 0 0" ".dc Vin 0 $vdd $vdd"]] \
        [list run "meas dc y0 find v(y) at=0" "meas dc y1 find v(y) at=$vdd" "meas dc i0 find i(vdd) at=0" "meas dc i1 find i(vdd) at=$vdd"]] {y0 y1 i0 i1} open_dc]
    foreach d {0 1} { put unloaded_dc$d [dict get $v y$d]; put unloaded_idd$d [expr {-[dict get $v i$d]}] }
    set H 1000.0; set ts 2.0
    set C {run}; set names {}
    foreach t {2 5 20 100 1000} {
        lappend C "meas tran up$t find v(y) at=[expr {$ts + $t}]n" "meas tran dn$t find v(y) at=[expr {$ts + $H + $t}]n"
        lappend names up$t dn$t
    }
    set v [values [spice open_tran [concat $cards [list "Vin a 0 PWL(0 0 ${ts}n 0 [expr {$ts + $edge}]n $vdd [expr {$ts + $H}]n $vdd [expr {$ts + $H + $edge}]n 0)" \
        ".tran 10p [expr {$ts + 2 * $H + 1}]n 0 20p"]] $C] $names open_tran]
    foreach t {2 5 20 100 1000} { put unloaded_${t}ns_1 [dict get $v up$t]; put unloaded_${t}ns_0 [dict get $v dn$t] }
}

set f [open $out.part w]
puts $f "# tests/linkcheck.tcl $job: $nrun ngspice runs; wire r [format %.5g $rw] ohm/um, c [format %.5g $cw] fF/um, 16 sections a mm"
dict for {k v} $F { puts $f "$k $v" }
foreach p $probes { puts $f "probe $p" }
close $f
file rename -force $out.part $out
