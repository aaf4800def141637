#!/usr/bin/env tclsh
# Characterization: ngspice on each logic cell's EXTRACTED netlist (build/ext/<c>/<c>.pex.spice, the
# cell between two taps) at every corner of tech/kit.tcl, over the slew x load grid of kit::char.
# Writes <out>/<corner>/<cell>.tcl, a Tcl dict (Liberty units: ns, pF, pJ, pW; see char::assemble).
#   tclsh scripts/characterize.tcl [-jobs N] [-out DIR] [-cells {c ...}] [-corners {k ...}] [-stepscale 1.0]
# (the Makefile runs one cell at one corner a job, -jobs 1: one pool, make's, for the whole flow)
# Two decks per table point (arc x input slew x load), first one for energy, then one for timing
# (deck): each holds two copies of the cell, one per input edge, with their own input and supply
# sources.
# Current-mode cells (a cells/<c>/<c>.cms.tcl) follow docs/cms-liberty.md: a line pin's delay point is
# the receiver's Vm, its slew is 20-80 % of the line swing S about Vm; a driver's load is the line's C
# with its receiver across it.
# Sourced by tests (char::* procs) without running the flow: the main part runs only as a script.
set top [file dirname [file dirname [file normalize [info script]]]]
source $top/tech/kit.tcl
source $top/scripts/jobs.tcl
source $top/link/wire.tcl

namespace eval char {
    variable top $::top
    variable tries 6       ;# runs of a deck at most (retry: a longer window, a finer step)
    variable settle 0.002  ;# settled: output within this fraction of VDD of its rail at the window's end
    variable stepscale 1.0 ;# scales the largest time step (first, timed, result); the convergence test halves it

    # --- the cell's function: combinational `assign` statements only, from cells/<c>/<c>.v ---------
    # Returns {inputs {..} outputs {..} assign {OUT expr ...}}; a cell without outputs has no logic.
    proc func {cell} {
        variable top
        set f [open $top/cells/$cell/$cell.v]; set t [read $f]; close $f
        regsub -all {//[^\n]*} $t {} t
        regsub -all {/\*.*?\*/} $t {} t
        # (plain string search: Tcl gives a whole RE the greediness of its first quantifier)
        if {![regexp -indices "module\\s+$cell\\s*\\(" $t m]} { error "$cell.v: no module $cell" }
        set rest [string range $t [expr {[lindex $m 1] + 1}] end]
        set ports [string range $rest 0 [expr {[string first ")" $rest] - 1}]]
        set body [string range $rest [expr {[string first ";" $rest] + 1}] [expr {[string first endmodule $rest] - 1}]]
        set in {}; set out {}; set dir {}
        foreach p [split $ports ,] {
            set w [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $p]
            if {![llength $w]} continue
            if {[lindex $w 0] in {input output inout}} { set dir [lindex $w 0] }
            if {[lindex $w end] in {input output inout wire}} { error "$cell.v: cannot read port list" }
            if {$dir eq "input"} { lappend in [lindex $w end] } elseif {$dir eq "output"} { lappend out [lindex $w end] } else {
                error "$cell.v: port [lindex $w end] is not an ANSI input/output"
            }
        }
        if {[regexp {\m(always|reg|initial)\M} $body]} { error "$cell.v: not combinational (sequential cells are not characterized yet)" }
        set asg {}
        foreach {- o e} [regexp -all -inline {assign\s+([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([^;]+);} $body] {
            dict set asg $o [string trim $e]
        }
        foreach o $out {
            if {![dict exists $asg $o]} { error "$cell.v: output $o has no assign" }
            foreach id [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} [dict get $asg $o]] {
                if {$id ni $in} { error "$cell.v: $o depends on $id, not an input" }
            }
            if {![regexp {^[A-Za-z0-9_\s~&|^()]+$} [dict get $asg $o]]} { error "$cell.v: operator outside ~ & | ^ ( ) in $o" }
        }
        return [dict create inputs $in outputs $out assign $asg]
    }
    # Value (0/1) of a Verilog expression of ~ & ^ | (same precedence order as Tcl's ! & ^ |).
    proc evalexpr {e vals} {
        set x [string map {~ !} $e]
        dict for {n v} $vals { regsub -all "\\m$n\\M" $x $v x }
        return [expr ($x) & 1]
    }
    # Arcs: for each input and output, the unateness and one sensitizing assignment of the other inputs
    # (the first in binary order).  Non-unate arcs (XOR) would need one table per side state: refused.
    proc arcs {fn} {
        set in [dict get $fn inputs]
        set arcs {}
        foreach o [dict get $fn outputs] {
            set e [dict get $fn assign $o]
            foreach p $in {
                set others [lsearch -all -inline -not -exact $in $p]
                set senses {}; set side {}; set found 0
                for {set k 0} {$k < (1 << [llength $others])} {incr k} {
                    set v {}
                    foreach q $others i [lsearch -all $others *] { dict set v $q [expr {($k >> $i) & 1}] }
                    set y0 [evalexpr $e [dict merge $v [list $p 0]]]
                    set y1 [evalexpr $e [dict merge $v [list $p 1]]]
                    if {$y0 == $y1} continue
                    lappend senses [expr {$y1 ? "positive_unate" : "negative_unate"}]
                    if {!$found} { set side $v; set found 1 }
                }
                if {![llength $senses]} continue
                set senses [lsort -unique $senses]
                if {[llength $senses] > 1} { error "$o depends non-unately on $p: not supported yet" }
                lappend arcs [dict create from $p to $o sense [lindex $senses 0] side $side]
            }
        }
        return $arcs
    }
    proc drive {cell} { return [expr {[regexp {_(\d+)$} $cell -> n] ? $n : 1}] }
    # A current-mode cell's statement (cells/<c>/<c>.cms.tcl): {} for a CMOS cell, else dict role
    # (driver|receiver), line (its line pin), rx (the receiver terminating the line: itself or the one
    # it names), S (the line swing: the receiver's smallest stated far-end swing, V), with (a driver
    # that works only beside another on its line, the strong one beside the weak: that one, else {}).
    proc cms {cell} {
        variable top
        set p $top/cells/$cell/$cell.cms.tcl
        if {![file exists $p]} { return {} }
        set f [open $p]; set d [regsub -all -line {^\s*#.*$} [read $f] ""]; close $f
        set rx [expr {[dict get $d role] eq "driver" ? [dict get $d receiver] : $cell}]
        if {$rx ne $cell} {
            set f [open $top/cells/$rx/$rx.cms.tcl]; set r [regsub -all -line {^\s*#.*$} [read $f] ""]; close $f
        } else { set r $d }
        return [dict create role [dict get $d role] line [dict get $d line] rx $rx S [lindex [dict get $r swing pp] 0] \
            with [expr {[dict exists $d companion] ? [dict get $d companion] : ""}]]
    }
    # the table's slews and loads; a line driver's loads are the reference wire's C at line_mm
    proc grid {cell} {
        set d [drive $cell]
        set m [cms $cell]
        if {[llength $m] && [dict get $m role] eq "driver"} {
            return [list [dict get $kit::char slews] [lmap l [dict get $kit::char line_mm] {fmt [expr {[wire::c] * $l * $d}]}]]
        }
        return [list [dict get $kit::char slews] [lmap l [dict get $kit::char loads] {expr {$l * $d}}]]
    }
    # subcircuit ports of the extracted cell, in order
    proc subckt {cell} {
        variable top
        set p $top/build/ext/$cell/$cell.pex.spice
        if {![file exists $p]} { error "$p missing (make ext)" }
        set f [open $p]; set t [read $f]; close $f
        if {![regexp -line "^\\.subckt\\s+ctx_$cell\\s+(.*)$" $t -> ports]} { error "$p: no subckt ctx_$cell" }
        return [list $p $ports]
    }
    proc fmt {x} { return [format %.6g $x] }

    # --- decks ------------------------------------------------------------------------------------
    # Common head: kit models at the corner, the extracted cell, one thread, fixed seed.
    # A current-mode cell's line sources and probes refer to node m, its receiver's Vm: in a table
    # point's deck a DC source at the value vmrun found (the receiver alone, its line left to itself);
    # in the leakage deck (rx 1), which prints Vm for the Liberty, that receiver itself (node vm) with
    # a buffered copy.  A driver's deck holds the receiver once more per copy as the line's termination.
    variable vms {}
    proc head {cell corner {rx 0}} {
        variable vms
        lassign [dict get $kit::corners $corner] model vdd temp
        lassign [subckt $cell] pex
        set L [list "* vireo-link characterization: $cell at $corner" ".lib [kit::path mosmodels] $model" ".include $pex"]
        set m [cms $cell]
        if {[llength $m]} {
            set rcell [dict get $m rx]
            if {$rcell ne $cell} { lappend L ".include [lindex [subckt $rcell] 0]" }
            if {[dict get $m with] ne ""} { lappend L ".include [lindex [subckt [dict get $m with]] 0]" }
            if {$rx} {
                lappend L [inst $rcell m [dict create A vm Y vmy]] "Vddm vddm 0 $vdd" "Vssm vssm 0 0" "Evm m 0 vm 0 1"
            } else {
                if {![dict exists $vms [list $rcell $corner]]} { error "$cell at $corner: no Vm of $rcell (char::vmrun first)" }
                lappend L "Vm m 0 DC [dict get $vms [list $rcell $corner]]"
            }
        }
        return [concat $L [list ".temp $temp" ""]]
    }
    # A current-mode cell's Vm at a corner: its line's receiver alone, the line left to itself, at its
    # DC operating point (one small run in folder dir), kept for the decks (head).  Nothing for a
    # CMOS cell.
    proc vmrun {cell corner dir} {
        variable vms
        set m [cms $cell]
        if {![llength $m]} return
        set rcell [dict get $m rx]
        if {[dict exists $vms [list $rcell $corner]]} return
        lassign [dict get $kit::corners $corner] model vdd temp
        set L [list "* vireo-link characterization: Vm of $rcell at $corner" ".lib [kit::path mosmodels] $model" \
            ".include [lindex [subckt $rcell] 0]" [inst $rcell m [dict create A vm Y vmy]] "Vddm vddm 0 $vdd" "Vssm vssm 0 0" \
            ".temp $temp" ""]
        set r [run $dir [join [concat $L [tail "op\nprint v(vm)"]] \n]]
        if {![dict exists $r v(vm)]} { error "$dir: no Vm printed" }
        dict set vms [list $rcell $corner] [dict get $r v(vm)]
    }
    proc tail {analysis} {
        return [list "" ".control" "set num_threads=1" "set rndseed=1" $analysis "quit" ".endc" ".end"]
    }
    # One copy of the cell: inputs from a dict name -> node, supply vdd<k>, ground vss<k> (each its own
    # 0 V source in the row decks, so the charge returned to ground is measured too; the load goes to
    # node 0, so its discharge passes through that source).
    proc inst {cell k conn} {
        lassign [subckt $cell] - ports
        set nodes {}
        foreach p $ports {
            if {$p eq "VDD"} { lappend nodes vdd$k } elseif {$p eq "VSS"} { lappend nodes vss$k } elseif {[dict exists $conn $p]} {
                lappend nodes [dict get $conn $p]
            } else { lappend nodes [string tolower $p]$k }   ;# outputs: y<k>
        }
        return "X$k [join $nodes] ctx_$cell"
    }
    # copy k's line load (a driver's): its receiver on the output node, and the driver it works beside
    # (input `in', a node or a rail level 0/1), each supplied apart (not counted)
    proc term {cell k node vdd {in ""}} {
        set m [cms $cell]
        set L [list [inst [dict get $m rx] t$k [dict create A $node Y ty$k]] "Vddt$k vddt$k 0 $vdd" "Vsst$k vsst$k 0 0"]
        if {[dict get $m with] ne ""} {
            set a [expr {$in in {0 1} ? ($in ? "vddw$k" : "vssw$k") : $in}]
            lappend L [inst [dict get $m with] w$k [dict create A $a Y $node]] "Vddw$k vddw$k 0 $vdd" "Vssw$k vssw$k 0 0"
        }
        return $L
    }
    # PWL points of a linear ramp from v0 at t (ns) over r ns to v1, a vertex every r/ramp_steps (scaled
    # by stepscale): ngspice stops at every vertex, so the time step is at most that while the input
    # ramps, whatever the largest step elsewhere.
    proc ramp {t r v0 v1} {
        variable stepscale
        set n [expr {int(ceil([dict get $kit::char ramp_steps] / $stepscale))}]
        set P {}
        for {set i 0} {$i <= $n} {incr i} {
            lappend P [fmt [expr {$t + $r * $i / $n}]]n [fmt [expr {$v0 + ($v1 - $v0) * double($i) / $n}]]
        }
        return [join $P]
    }
    # A table point's deck of one kind: arc (dict from to sense side), one input slew and one load;
    # window w (ns) from the input edge's start, largest time step tmax (ns).  Returns the deck text.
    # Two copies of the cell, one per input edge (r, f), each from its DC operating point and each with
    # its own input and supply sources.
    # kind `energy' (first): supply and ground charges over a window in which the output settles, at a
    #   step of w/energy_steps (the edges inside are resolved by ngspice's own error control; the
    #   convergence test halves the step); its delays and transitions at that step only size the time
    #   deck (timed).
    # kind `time': delays, transitions and the input's charge, on a window that need only see the
    #   output past its far slew point, at the step the output edge needs (result).
    # The split lets a line's settling tail (20-40 ns) run at a coarse step while its edges (7 ps at
    # vl_sdrv_1's smallest load) are timed at a fine one: one deck at the fine step over the tail cost
    # 40-75 CPU-minutes for vl_sdrv_1.
    # A line output (driver) is probed as do<e> = v(y<e>) - Vm: delay at 0, slew from -0.3 S to +0.3 S;
    # a line input (receiver) swings from Vm - S/2 to Vm + S/2 (its 20-80 % is the slew).
    proc deck {cell corner arc slew load kind w tmax} {
        lassign [dict get $kit::corners $corner] model vdd
        set lo [expr {[dict get $kit::char slew_lo] / 100.0}]
        set hi [expr {[dict get $kit::char slew_hi] / 100.0}]
        set th [expr {[dict get $kit::char delay_th] / 100.0 * $vdd}]
        set ramp [expr {$slew / ($hi - $lo)}]          ;# the linear ramp's 0-100 % time
        set t1 0.05
        set te [fmt [expr {$t1 + $w}]]
        set from [dict get $arc from]; set to [dict get $arc to]
        set pos [expr {[dict get $arc sense] eq "positive_unate"}]
        set m [cms $cell]
        set lin [expr {[llength $m] && [dict get $m line] eq $from}]
        set lout [expr {[llength $m] && [dict get $m line] eq $to}]
        # input levels: the rails, or a line's Vm -/+ S/2 (a source in series with the buffered Vm)
        lassign [expr {$lin ? [list [expr {-[dict get $m S] / 2.0}] [expr {[dict get $m S] / 2.0}] m] : [list 0 $vdd 0]}] v0 v1 ref
        set S [expr {[llength $m] ? [dict get $m S] : 0}]
        set L [head $cell $corner]
        set y [string tolower $to]
        set M {}
        foreach e {r f} {
            lassign [expr {$e eq "r" ? [list $v0 $v1] : [list $v1 $v0]}] a b
            set pwl "PWL(0 $a [ramp $t1 $ramp $a $b])"
            set conn [dict create $from in$e]
            dict for {q v} [dict get $arc side] { dict set conn $q [expr {$v ? "vdd$e" : "vss$e"}] }
            lappend L [inst $cell $e $conn] "Vdd$e vdd$e 0 $vdd" "Vss$e vss$e 0 0" "Vin$e in$e $ref $pwl" \
                "Cl$e $y$e 0 [fmt $load]p"
            if {$lin} { lappend L "Edi$e di$e 0 in$e m 1" }
            if {$lout} {
                # the driver beside this one gets the same input from a source of its own (its input charge is not this pin's)
                if {[dict get $m with] ne ""} { lappend L "Vinw$e inw$e $ref $pwl" }
                lappend L {*}[term $cell $e $y$e $vdd inw$e] "Edo$e do$e 0 $y$e m 1"
            }
            set ie [expr {$e eq "r" ? "rise" : "fall"}]
            set oe [expr {($e eq "r") == $pos ? "rise" : "fall"}]
            # what the timing measures read: the input and its delay point; the output, its delay point and slew points
            lassign [expr {$lin ? [list di$e 0] : [list in$e [fmt $th]]}] iv ith
            lassign [expr {$lout ? [list do$e 0 [fmt [expr {-0.3 * $S}]] [fmt [expr {0.3 * $S}]]] : \
                [list $y$e [fmt $th] [fmt [expr {$lo * $vdd}]] [fmt [expr {$hi * $vdd}]]]}] ov oth olo ohi
            lassign [expr {$oe eq "rise" ? [list $olo $ohi] : [list $ohi $olo]}] sa sb
            lappend M ".meas tran d$e trig v($iv) val=$ith td=${t1}n $ie=1 targ v($ov) val=$oth td=${t1}n $oe=1" \
                ".meas tran t$e trig v($ov) val=$sa td=${t1}n $oe=1 targ v($ov) val=$sb td=${t1}n $oe=1"
            if {$kind eq "time"} {
                lappend M ".meas tran qc$e integ i(vin$e) from=${t1}n to=[fmt [expr {$t1 + $ramp / 2.0}]]n"
            } else {
                lappend M ".meas tran qs$e integ i(vdd$e) from=${t1}n to=${te}n" \
                    ".meas tran qg$e integ i(vss$e) from=${t1}n to=${te}n" \
                    ".meas tran vs$e find v($y$e) at=${t1}n" \
                    ".meas tran vq$e find v($y$e) at=[fmt [expr {$te - $w / 4.0}]]n" \
                    ".meas tran ve$e find v($y$e) at=${te}n"
            }
        }
        # the run is bounded by steps and by the retry count, never by a wall-clock timeout; it ends a
        # little after the window, so that a measure at the window's end is inside the run
        set tmax [fmt $tmax]
        lappend L "" {*}$M ".tran ${tmax}n [fmt [expr {$te + 0.02}]]n 0 ${tmax}n"
        return [join [concat $L [tail run]] \n]
    }
    # Leakage: one copy per input state, DC operating point: each copy's supply and ground currents.
    # A current-mode cell's copies: a driver's line terminated, a receiver's line held at Vm -/+ S/2;
    # and Vm printed.  A receiver's line pin capacitance: one more copy, its line at Vm with a 1 V AC
    # source in series, the current's imaginary part at capfreq: half the link's rate (tech/wire.tcl),
    # a 1010 pattern's fundamental (the input's capacitance falls with frequency as the amplifier's
    # Miller part rolls off: 64 fF at 10 MHz, 30 fF at 1 GHz).
    variable capfreq [expr {$link::rate * 1e9 / 2.0}]
    proc leakdeck {cell corner states} {
        variable capfreq
        lassign [dict get $kit::corners $corner] model vdd
        set m [cms $cell]
        set L [head $cell $corner 1]
        set pr {}
        foreach s $states k [lsearch -all $states *] {
            set conn {}
            dict for {q v} $s {
                if {[llength $m] && $q eq [dict get $m line]} {
                    dict set conn $q a$k
                    lappend L "Va$k a$k m [expr {($v ? 0.5 : -0.5) * [dict get $m S]}]"
                } else { dict set conn $q [expr {$v ? "vdd$k" : "vss$k"}] }
            }
            lappend L [inst $cell $k $conn] "Vdd$k vdd$k 0 $vdd" "Vss$k vss$k 0 0"
            if {[llength $m] && [dict get $m role] eq "driver"} {
                set in [dict get $s [lindex [dict keys $s] 0]]
                lappend L {*}[term $cell $k [string tolower [dict get $m line]]$k $vdd $in]
            }
            lappend pr i(vdd$k) i(vss$k)
        }
        set an "op\nprint [join $pr]"
        if {[llength $m]} { append an "\nprint v(vm)" }
        if {[llength $m] && [dict get $m role] eq "receiver"} {
            lappend L [inst $cell c [dict create [dict get $m line] ac]] "Vddc vddc 0 $vdd" "Vssc vssc 0 0" "Vc ac m DC 0 AC 1"
            append an "\nac lin 1 $capfreq $capfreq\nprint imag(i(vc))"
        }
        return [join [concat $L [tail $an]] \n]
    }
    proc states {fn} {
        set in [dict get $fn inputs]
        set S {}
        for {set k 0} {$k < (1 << [llength $in])} {incr k} {
            set v {}
            foreach q $in i [lsearch -all $in *] { dict set v $q [expr {($k >> ([llength $in] - 1 - $i)) & 1}] }
            lappend S $v
        }
        return $S
    }

    # --- running ngspice ----------------------------------------------------------------------------
    # A run folder holds the deck, a copy of the kit's .spiceinit and the log.
    proc prepare {dir deck} {
        file delete -force $dir; file mkdir $dir
        file copy -force [kit::path spiceinit] $dir/.spiceinit
        set f [open $dir/deck.sp w]; puts $f $deck; close $f
    }
    proc command {dir} {
        return [list sh -c {cd "$1" && exec env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b deck.sp > log 2>&1} sh $dir]
    }
    proc run {dir deck} {
        prepare $dir $deck
        set rc [catch {exec {*}[command $dir]}]
        return [readlog $dir $rc]
    }
    # .meas results (name = value) and printed values from a log, given ngspice's exit status; a failed
    # measure (an output that did not get there inside the window) raises an error coded CHAR SHORT.
    proc readlog {dir rc} {
        set f [open $dir/log]; set t [read $f]; close $f
        if {$rc != 0} { error "ngspice failed in $dir (exit $rc)" }
        # (ngspice 45 writes `.meas tran NAME ... failed!' after an `Error: measure NAME ...' line)
        if {[regexp -line {^\s*(\S+)\s*=?\s*failed} $t -> m] || [regexp -line {^\s*\.meas\S*\s+\S+\s+(\S+)\s.*failed!\s*$} $t -> m]} {
            return -code error -errorcode {CHAR SHORT} "measure $m failed in $dir"
        }
        if {[regexp -nocase -line {^.*(error|singular|timestep too small).*$} $t line]} { error "ngspice in $dir: $line" }
        set r {}
        foreach {- n v} [regexp -all -line -inline {^\s*([A-Za-z_()0-9]+)\s*=\s*([-+0-9.eE]+)} $t] { dict set r [string tolower $n] $v }
        return $r
    }
    # A deck's figures from its measures, per input edge e: kind time -> delay, transition (ns), input
    # charge to the input's 50 % crossing (C, as delivered); kind energy -> supply and ground charges
    # over the window (C), output voltage at the window's start and end, and its (coarse) delay and
    # transition as `est'.
    # Static currents are taken from the leakage run (assemble): read at the window's end they carry the
    # integrator's ringing, which averages out of the integrals but not out of a single sample.
    # A time deck whose step was coarser than its output edge allows (kit::char edge_steps) raises an
    # error coded CHAR COARSE <step needed>; an energy deck whose output has not settled by the
    # window's end, CHAR UNSETTLED: the deck is rerun (retry).
    # A line output settles to no rail: it has settled when it moved less than settle x its own swing
    # over the window's last quarter (as a CMOS output's settle x VDD; a line's tail is exponential).
    # line: 0, or the line swing S of a line output
    proc result {m corner load kind w tmax {line 0}} {
        lassign [dict get $kit::corners $corner] - vdd
        variable settle; variable stepscale
        set res {}
        foreach e {r f} {
            # ngspice's source current is positive into the + terminal: delivered = -i
            set t [dict create delay [expr {[dict get $m d$e] * 1e9}] trans [expr {[dict get $m t$e] * 1e9}]]
            if {$kind eq "time"} {
                dict set res $e [dict merge $t [list qcap [expr {-[dict get $m qc$e]}]]]
                continue
            }
            set ve [dict get $m ve$e]; set vs [dict get $m vs$e]
            set rail [expr {$line ? [dict get $m vq$e] : ($ve > $vs ? $vdd : 0)}]
            if {abs($ve - $rail) > $settle * ($line ? abs($ve - $vs) : $vdd)} { return -code error -errorcode {CHAR UNSETTLED} "output not settled" }
            dict set res $e [dict create qsup [expr {-[dict get $m qs$e]}] qgnd [dict get $m qg$e] \
                vs $vs ve $ve w $w load $load out [expr {$ve > $vs ? "rise" : "fall"}] est $t]
        }
        if {$kind eq "time"} {
            # (10 % slack: the rerun's finer step itself moves the edge a little)
            set need [expr {$stepscale * [edge $res] / [dict get $kit::char edge_steps]}]
            if {$tmax > 1.1 * $need} { return -code error -errorcode [list CHAR COARSE $need] "time step coarser than the output edge" }
        }
        return $res
    }
    proc edge {res} { return [expr {min([dict get $res r trans], [dict get $res f trans])}] }
    # Internal energy (pJ) of one edge, the usual split: the mean of the charge VDD delivers and the charge
    # VSS takes back, times VDD, less leakage (the final state's static current over the window) and less
    # half the load's C*V*dV (what the load's own switching power accounts for on each edge).  So each edge
    # carries its short-circuit energy and half the cell's own capacitances; rise + fall = supply energy
    # per cycle less the load's C*V^2.
    # istatic: {supply ground} static currents of the final state (equal but for a current-mode cell,
    # whose line current enters through one and leaves through the other cell).
    proc energy {x vdd istatic} {
        lassign $istatic is ig
        set q [expr {([dict get $x qsup] - $is * [dict get $x w] * 1e-9 + [dict get $x qgnd] - $ig * [dict get $x w] * 1e-9) / 2.0}]
        set dv [expr {abs([dict get $x ve] - [dict get $x vs])}]
        return [expr {($vdd * $q - 0.5 * $vdd * [dict get $x load] * 1e-12 * $dv) * 1e12}]
    }
    # One table point run at once, in folders under dir (tests: points off the grid), with the
    # characterization's rules: the energy deck at this point and at the grid's smallest load (the
    # row's fastest edge, for the time deck's step), then the time deck; per input edge, the point's
    # figures of both decks in one dict.
    proc point {dir cell corner arc slew load} {
        vmrun $cell $corner $dir/vm
        set line [lineout $cell $arc]
        set l0 [lindex [grid $cell] 1 0]
        foreach {tag kind l} [list energy energy $load edge energy $l0 time time $load] {
            set p [expr {$kind eq "energy" ? [first $slew $l $line] : [timed $slew $R(energy) [fastest [list $R(energy) $R(edge)]]]}]
            while 1 {
                set c [catch {run $dir/$tag [deck $cell $corner $arc $slew $l $kind {*}[lrange $p 0 1]]} m opt]
                if {!$c} { set c [catch {result $m $corner $l $kind {*}[lrange $p 0 1] $line} m opt] }
                if {!$c} break
                set p [retry $dir/$tag $kind $p $m $opt]
            }
            set R($tag) $m
        }
        return [merge $R(time) $R(energy)]
    }
    # per input edge, a point's time and energy figures together
    proc merge {t en} {
        foreach e {r f} { dict set t $e [dict merge [dict get $en $e] [dict get $t $e]] }
        return $t
    }
    # 0, or the line swing S when the arc ends on a line pin
    proc lineout {cell arc} {
        set m [cms $cell]
        return [expr {[llength $m] && [dict get $m line] eq [dict get $arc to] ? [dict get $m S] : 0}]
    }
    # An energy deck's first run parameters {window tmax try}.  A deck costs some energy_steps steps
    # whatever its window, so the first window is a generous one: the ramp plus 1 ns (vl_rx_1's stages
    # settle in some 0.7 ns) plus 4 ns per 0.3 pF (drive 1 settles in that at 0.3 pF; the loads scale
    # with the drive, and so does the current); a terminated line settles with the termination's time
    # constant, 1-2 ns per pF (tt, ss), after the receiver's own settling, some 3 ns: 4 ns plus 12 ns
    # per pF.  Step: 1/energy_steps of the window (the ramp's vertices step it at ramp/ramp_steps
    # besides; at a step of ramp/30, 140 ps at the slowest slew, inv_1's energies at 0.3 pF came out
    # 3-6 % low; one energy deck for a whole row, at the largest load's step, put inv_1's at 1 fF
    # 2-3 % low).  factor: the scale the row's previous load needed (schedule).
    proc first {slew load {line 0} {factor 1}} {
        variable stepscale
        set w [expr {$factor * ([ramp_time $slew] + ($line ? 4.0 + 12.0 * $load : 1.0 + 4.0 / 0.3 * $load))}]
        return [list [fmt $w] [fmt [expr {$stepscale * $w / [dict get $kit::char energy_steps]}]] 0]
    }
    # A time deck's run parameters from its energy deck's figures: a window that sees the output past
    # its far slew point (the ramp, then one and a half times the delay and transition measured at the
    # energy deck's coarse step; doubled if short), at 9/10 of the step that `edge' needs: the fastest
    # output edge of the row (its smallest load), as the energy decks saw it.  The cell's inner nodes
    # switch as fast whatever its load: at its own edge's step, vl_wdrv_1's delay at 1.07 pF and the
    # slow corner came out 0.55 % long.
    proc timed {slew en edge} {
        variable stepscale
        set t 0
        foreach e {r f} { set t [expr {max($t, max(0.0, [dict get $en $e est delay]) + [dict get $en $e est trans])}] }
        return [list [fmt [expr {[ramp_time $slew] + 1.5 * $t + 0.02}]] [fmt [expr {0.9 * $stepscale * $edge / [dict get $kit::char edge_steps]}]] 0]
    }
    # the fastest output edge (ns) of a list of energy decks' figures
    proc fastest {ens} {
        return [tcl::mathfunc::min {*}[concat {*}[lmap en $ens {list [dict get $en r est trans] [dict get $en f est trans]}]]]
    }
    # the linear input ramp's 0-100 % time for a 20-80 % slew
    proc ramp_time {slew} {
        return [expr {$slew / ([dict get $kit::char slew_hi] - [dict get $kit::char slew_lo]) * 100.0}]
    }
    # The next parameters after a failed deck of this kind: the window doubled (unsettled, or a measure
    # not reached; an energy deck's step stays 1/energy_steps of it) or the step the output edge needs
    # (coarse), at most `tries' runs in all; other errors propagate.
    proc retry {dir kind p msg opt} {
        variable tries; variable stepscale
        lassign $p w tmax t
        set ec [dict get $opt -errorcode]
        if {[lrange $ec 0 1] ni {{CHAR UNSETTLED} {CHAR SHORT} {CHAR COARSE}}} { return -code error $msg }
        if {[incr t] >= $tries} { error "$dir: $msg after $tries runs" }
        if {[lindex $ec 1] eq "COARSE"} { return [list $w [fmt [lindex $ec 2]] $t] }
        set w [fmt [expr {2 * $w}]]
        if {$kind eq "energy"} { set tmax [fmt [expr {$stepscale * $w / [dict get $kit::char energy_steps]}]] }
        return [list $w $tmax $t]
    }

    # --- the whole characterization ----------------------------------------------------------------
    # jobs: dicts {key dir deck kind ...}; runs up to n at once (scripts/jobs.tcl: a job is done when
    # its process has ended); returns key -> result.
    # A row's time decks start once all its energy decks given here are done (a convergence run may
    # give a row's first and last loads alone).
    # A row's energy decks run one after another, loads ascending, each starting from the window its
    # predecessor needed (the first window times the factor the retries gave it): a deck that must
    # settle longer restarts from t = 0, and at the slow corner the drivers' lines needed 2-4 times
    # the first window on most of a row (vl_sdrv_1: 47 reruns for 64 points).
    proc schedule {jobs n} {
        variable done {}
        variable runs 0
        variable waiting {}
        variable rowsize {}
        variable pending {}
        set first {}
        foreach j $jobs {
            if {[dict get $j kind] ne "energy"} { lappend first $j; continue }
            set row [lrange [dict get $j key] 0 4]
            dict incr rowsize $row
            if {[dict exists $pending $row]} { dict lappend pending $row $j } else { dict set pending $row {}; lappend first $j }
        }
        dict for {row js} $pending { dict set pending $row [lsort -integer -command {apply {{a b} { expr {[lindex [dict get $a key] 5] - [lindex [dict get $b key] 5]} }}} $js] }
        jobs::run [lmap j $first {start $j}] $n char::finished
        return $done
    }
    # the job's run folder is laid out now; ngspice runs from it
    proc start {j} {
        set dir [dict get $j dir]
        prepare $dir [dict get $j deck]
        return [list [command $dir] $j]
    }
    # A finished job: its result kept, or it is rerun (retry).  Once a row's energy decks are all done,
    # its time decks start (timed: their step follows the row's fastest edge).
    proc finished {j code output secs} {
        variable done; variable runs; variable waiting; variable rowsize
        incr runs
        set kind [dict get $j kind]
        if {$kind eq "leak"} { dict set done [dict get $j key] [readlog [dict get $j dir] $code]; return {} }
        set p [dict get $j p]
        lassign [dict get $j args] cell corner arc slew load
        if {[catch {result [readlog [dict get $j dir] $code] $corner $load $kind {*}[lrange $p 0 1] [dict get $j line]} r opt]} {
            dict set j p [set p [retry [dict get $j dir] $kind $p $r $opt]]
            dict set j deck [deck {*}[dict get $j args] $kind {*}[lrange $p 0 1]]
            return [list [start $j]]
        }
        dict set done [dict get $j key] $r
        if {$kind eq "time"} { return {} }
        set row [lrange [dict get $j key] 0 4]
        dict lappend waiting $row $j
        if {[llength [dict get $waiting $row]] < [dict get $rowsize $row]} {
            # the row's next load, its first window scaled as this one's was
            variable pending
            set next [lindex [dict get $pending $row] 0]
            dict set pending $row [lrange [dict get $pending $row] 1 end]
            lassign [dict get $next args] - - - - nl
            set f [expr {[lindex $p 0] / [lindex [first $slew $load [dict get $j line]] 0]}]
            set q [first $slew $nl [dict get $next line] $f]
            dict set next p $q
            dict set next deck [deck {*}[dict get $next args] energy {*}[lrange $q 0 1]]
            return [list [start $next]]
        }
        set ens [lmap x [dict get $waiting $row] {dict get $done [dict get $x key]}]
        set T {}
        foreach x [dict get $waiting $row] en $ens {
            set p [timed $slew $en [fastest $ens]]
            set x [dict replace $x kind time p $p dir [file dirname [dict get $x dir]]/time key [lreplace [dict get $x key] end end time]]
            dict set x deck [deck {*}[dict get $x args] time {*}[lrange $p 0 1]]
            lappend T [start $x]
        }
        return $T
    }
    # A table point's jobs: its energy deck (its time deck follows its row's: finished), keyed
    # {cell corner from to slew-index load-index kind}; and the cell's leakage run.  A current-mode
    # cell's Vm is found first (vmrun), for its decks.
    proc jobs {cell corner out} {
        vmrun $cell $corner $out/runs/$corner/$cell/vm
        set fn [func $cell]
        lassign [grid $cell] slews loads
        set J {}
        foreach arc [arcs $fn] {
            set line [lineout $cell $arc]
            foreach s $slews i [lsearch -all $slews *] {
                foreach l $loads k [lsearch -all $loads *] {
                    set p [first $s $l $line]
                    set a [list $cell $corner $arc $s $l]
                    lappend J [dict create key [list $cell $corner [dict get $arc from] [dict get $arc to] $i $k energy] \
                        dir $out/runs/$corner/$cell/[dict get $arc from]-[dict get $arc to]-s$i-l$k/energy kind energy \
                        line $line p $p args $a deck [deck {*}$a energy {*}[lrange $p 0 1]]]
                }
            }
        }
        lappend J [dict create key [list $cell $corner leak] dir $out/runs/$corner/$cell/leak kind leak \
            deck [leakdeck $cell $corner [states $fn]]]
        return $J
    }
    # a point's figures from the finished jobs (key {cell corner from to slew-index load-index}), per edge
    proc pointdone {done key} {
        return [merge [dict get $done [list {*}$key time]] [dict get $done [list {*}$key energy]]]
    }
    # Liberty-style `when` of an input state: A&!B
    proc when {state} {
        return [join [lmap {q v} $state {expr {$v ? $q : "!$q"}}] &]
    }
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

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    array set opt [list -jobs 4 -out $top/build/char -cells {} -corners [dict keys $kit::corners] -stepscale 1.0]
    array set opt $argv
    set char::stepscale $opt(-stepscale)
    kit::require mosmodels spiceinit
    set out [file normalize $opt(-out)]
    set t0 [clock milliseconds]
    # cells with logic: those whose function module has outputs (the tap has none)
    set cells $opt(-cells)
    if {![llength $cells]} {
        foreach d [lsort [glob -type d $top/cells/*]] {
            set c [file tail $d]
            if {[llength [dict get [char::func $c] outputs]]} { lappend cells $c }
        }
    }
    set J {}
    foreach corner $opt(-corners) {
        if {![dict exists $kit::corners $corner]} { error "unknown corner $corner (tech/kit.tcl)" }
        foreach c $cells { lappend J {*}[char::jobs $c $corner $out] }
    }
    # the small-slew rows take the most steps: start them first so the jobs end together
    set J [lsort -integer -index 1 [lmap j $J {list $j [expr {[dict get $j kind] eq "leak" ? 99 : [lindex [dict get $j key] 4]}]}]]
    set J [lmap j $J {lindex $j 0}]
    set done [char::schedule $J $opt(-jobs)]
    foreach corner $opt(-corners) {
        file mkdir $out/$corner
        foreach c $cells {
            set d [char::assemble $c $corner $done]
            set f [open $out/$corner/$c.tcl.part w]
            puts $f "# $c at $corner: characterized by scripts/characterize.tcl from build/ext/$c/$c.pex.spice"
            dict for {k v} $d { puts $f [list $k $v] }
            close $f
            file rename -force $out/$corner/$c.tcl.part $out/$corner/$c.tcl
        }
    }
    puts "characterized [llength $cells] cell(s) x [llength $opt(-corners)] corner(s), $char::runs ngspice runs on $opt(-jobs) jobs in [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]] s"
}
