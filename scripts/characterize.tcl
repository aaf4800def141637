#!/usr/bin/env tclsh
# Characterization: ngspice on each logic cell's EXTRACTED netlist (build/ext/<c>/<c>.pex.spice, the
# cell between two taps) at every corner of tech/kit.tcl, over the slew x load grid of kit::char.
# Writes <out>/<corner>/<cell>.tcl, a Tcl dict (Liberty units: ns, pF, pJ, pW; see char::assemble).
#   tclsh scripts/characterize.tcl [-jobs N] [-out DIR] [-cells {c ...}] [-stepscale 1.0]
# One deck per table row (arc x input slew): every load of the row is its own copy of the cell with its
# own input and supply source, so one transient (input rise, then fall) gives the whole row.
# Sourced by tests (char::* procs) without running the flow: the main part runs only as a script.
set top [file dirname [file dirname [file normalize [info script]]]]
source $top/tech/kit.tcl
source $top/scripts/jobs.tcl

namespace eval char {
    variable top $::top
    variable tries 6       ;# runs of a row at most (retry: a longer window, a finer step)
    variable settle 0.002  ;# settled: output within this fraction of VDD of its rail at the window's end
    variable stepscale 1.0 ;# scales the largest time step (first, rowresult); the convergence test halves it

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
    proc grid {cell} {
        set d [drive $cell]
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
    proc head {cell corner} {
        lassign [dict get $kit::corners $corner] model vdd temp
        lassign [subckt $cell] pex
        return [list "* vireo-link characterization: $cell at $corner" \
            ".lib [kit::path mosmodels] $model" ".include $pex" ".temp $temp" ""]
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
    # The row deck: arc (dict from to sense side), one input slew, a list of loads; window w (ns)
    # measured from each input edge's start, largest time step tmax (ns).  Returns the deck text.
    proc rowdeck {cell corner arc slew loads w tmax} {
        lassign [dict get $kit::corners $corner] model vdd
        set lo [expr {[dict get $kit::char slew_lo] / 100.0}]
        set hi [expr {[dict get $kit::char slew_hi] / 100.0}]
        set th [expr {[dict get $kit::char delay_th] / 100.0 * $vdd}]
        set ramp [expr {$slew / ($hi - $lo)}]          ;# the linear ramp's 0-100 % time
        # measures run over [edge start, +w]; the next edge starts a guard g later, so the settle
        # check at the window's end reads a quiet input
        set g 0.02
        set t1 0.05
        set t2 [fmt [expr {$t1 + $w + $g}]]
        set t3 [fmt [expr {$t2 + $w}]]
        set from [dict get $arc from]; set to [dict get $arc to]
        set pos [expr {[dict get $arc sense] eq "positive_unate"}]
        set L [head $cell $corner]
        set pwl [format "PWL(0 0 %sn 0 %sn %s %sn %s %sn 0)" $t1 [fmt [expr {$t1 + $ramp}]] $vdd $t2 $vdd [fmt [expr {$t2 + $ramp}]]]
        foreach c $loads k [lsearch -all $loads *] {
            set conn [dict create $from in$k]
            dict for {q v} [dict get $arc side] { dict set conn $q [expr {$v ? "vdd$k" : "vss$k"}] }
            lappend L [inst $cell $k $conn] "Vdd$k vdd$k 0 $vdd" "Vss$k vss$k 0 0" "Vin$k in$k 0 $pwl" \
                "Cl$k [string tolower $to]$k 0 [fmt $c]p"
        }
        lappend L ""
        set y [string tolower $to]
        foreach k [lsearch -all $loads *] {
            foreach e {r f} ts [list $t1 $t2] te [list [fmt [expr {$t1 + $w}]] $t3] {
                set ie [expr {$e eq "r" ? "rise" : "fall"}]
                set oe [expr {($e eq "r") == $pos ? "rise" : "fall"}]
                set a [expr {$oe eq "rise" ? $lo : $hi}]; set b [expr {$oe eq "rise" ? $hi : $lo}]
                lappend L ".meas tran d${e}$k trig v(in$k) val=[fmt $th] td=${ts}n $ie=1 targ v($y$k) val=[fmt $th] td=${ts}n $oe=1" \
                    ".meas tran t${e}$k trig v($y$k) val=[fmt [expr {$a * $vdd}]] td=${ts}n $oe=1 targ v($y$k) val=[fmt [expr {$b * $vdd}]] td=${ts}n $oe=1" \
                    ".meas tran qs${e}$k integ i(vdd$k) from=${ts}n to=${te}n" \
                    ".meas tran qg${e}$k integ i(vss$k) from=${ts}n to=${te}n" \
                    ".meas tran qc${e}$k integ i(vin$k) from=${ts}n to=[fmt [expr {$ts + $ramp / 2.0}]]n" \
                    ".meas tran vs${e}$k find v($y$k) at=${ts}n" \
                    ".meas tran ve${e}$k find v($y$k) at=${te}n"
            }
        }
        # the run is bounded by steps and by the retry count, never by a wall-clock timeout
        set tmax [fmt $tmax]
        lappend L ".tran ${tmax}n [fmt [expr {$t3 + $g}]]n 0 ${tmax}n"
        return [join [concat $L [tail run]] \n]
    }
    # Leakage: one copy per input state, DC operating point.
    proc leakdeck {cell corner states} {
        lassign [dict get $kit::corners $corner] model vdd
        set L [head $cell $corner]
        foreach s $states k [lsearch -all $states *] {
            set conn {}
            dict for {q v} $s { dict set conn $q [expr {$v ? "vdd$k" : "vss$k"}] }
            lappend L [inst $cell $k $conn] "Vdd$k vdd$k 0 $vdd" "Vss$k vss$k 0 0"
        }
        set pr [join [lmap k [lsearch -all $states *] {string cat "i(vdd$k)"}]]
        return [join [concat $L [tail "op\nprint $pr"]] \n]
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
    # measure raises an error.
    proc readlog {dir rc} {
        set f [open $dir/log]; set t [read $f]; close $f
        if {$rc != 0} { error "ngspice failed in $dir (exit $rc)" }
        if {[regexp -line {^\s*(\S+)\s*=?\s*failed} $t -> m]} { error "measure $m failed in $dir" }
        if {[regexp -nocase -line {^.*(error|singular|timestep too small).*$} $t line]} { error "ngspice in $dir: $line" }
        set r {}
        foreach {- n v} [regexp -all -line -inline {^\s*([A-Za-z_()0-9]+)\s*=\s*([-+0-9.eE]+)} $t] { dict set r [string tolower $n] $v }
        return $r
    }
    # One row's figures from its measures: per load k and input edge e -> delay, transition (ns), supply
    # charge over the window and input charge to the input's 50 % crossing (C, as delivered), output
    # voltage at the window's start and end.
    # Static currents are taken from the leakage run (assemble): read at the window's end they carry the
    # integrator's ringing, which averages out of the integrals but not out of a single sample.
    # A row whose output has not settled by the window's end, or whose time step was coarser than
    # its fastest output edge allows (kit::char edge_steps), raises an error coded CHAR UNSETTLED or
    # CHAR COARSE <step needed>: the row is rerun (retry).
    proc rowresult {m corner loads w tmax} {
        lassign [dict get $kit::corners $corner] - vdd
        variable settle; variable stepscale
        set res {}
        set fastest {}
        foreach c $loads k [lsearch -all $loads *] {
            foreach e {r f} {
                set ve [dict get $m ve$e$k]; set vs [dict get $m vs$e$k]
                set rail [expr {$ve > $vdd / 2 ? $vdd : 0}]
                if {abs($ve - $rail) > $settle * $vdd} { return -code error -errorcode {CHAR UNSETTLED} "output not settled" }
                # ngspice's source current is positive into the + terminal: delivered = -i
                dict set res $k $e [dict create delay [expr {[dict get $m d$e$k] * 1e9}] \
                    trans [expr {[dict get $m t$e$k] * 1e9}] qsup [expr {-[dict get $m qs$e$k]}] \
                    qgnd [expr {[dict get $m qg$e$k]}] \
                    qcap [expr {-[dict get $m qc$e$k]}] vs $vs ve $ve w $w load $c \
                    out [expr {$ve > $vs ? "rise" : "fall"}]]
                set fastest [expr {$fastest eq "" ? [dict get $res $k $e trans] : min($fastest, [dict get $res $k $e trans])}]
            }
        }
        # (10 % slack: the rerun's finer step itself moves the edge a little)
        set need [expr {$stepscale * $fastest / [dict get $kit::char edge_steps]}]
        if {$tmax > 1.1 * $need} { return -code error -errorcode [list CHAR COARSE $need] "time step coarser than the output edge" }
        return $res
    }
    # Internal energy (pJ) of one edge, the usual split: the mean of the charge VDD delivers and the charge
    # VSS takes back, times VDD, less leakage (the final state's static current over the window) and less
    # half the load's C*V*dV (what the load's own switching power accounts for on each edge).  So each edge
    # carries its short-circuit energy and half the cell's own capacitances; rise + fall = supply energy
    # per cycle less the load's C*V^2.
    proc energy {x vdd istatic} {
        set q [expr {([dict get $x qsup] + [dict get $x qgnd]) / 2.0 - $istatic * [dict get $x w] * 1e-9}]
        set dv [expr {abs([dict get $x ve] - [dict get $x vs])}]
        return [expr {($vdd * $q - 0.5 * $vdd * [dict get $x load] * 1e-12 * $dv) * 1e12}]
    }
    # One row run at once, in folder dir (tests: points off the grid), with the same rules.
    proc row {dir cell corner arc slew loads} {
        set p [first $slew]
        while 1 {
            set m [run $dir [rowdeck $cell $corner $arc $slew $loads {*}[lrange $p 0 1]]]
            if {![catch {rowresult $m $corner $loads {*}[lrange $p 0 1]} r opt]} { return $r }
            set p [retry $dir $p $r $opt]
        }
    }
    # A row's run parameters {window tmax try}.  First window guess: the ramp plus about 4 ns for drive 1
    # at the largest load (the loads scale with the drive, and so does the current).  First step:
    # 1/ramp_steps of the input ramp (ramp/30 alone put slow-ramp transitions 16 % high: their output
    # edge is far shorter than the ramp, so the step follows the output edge on a retry).
    proc first {slew} {
        variable stepscale
        set hi [expr {[dict get $kit::char slew_hi] / 100.0}]; set lo [expr {[dict get $kit::char slew_lo] / 100.0}]
        set ramp [expr {$slew / ($hi - $lo)}]
        return [list [fmt [expr {$ramp + 4.0 * [lindex [dict get $kit::char loads] end] / 0.3}]] \
            [fmt [expr {$stepscale * $ramp / [dict get $kit::char ramp_steps]}]] 0]
    }
    # The next parameters after a failed row: the window doubled (unsettled) or the step the output
    # edge needs (coarse), at most `tries' runs in all; other errors propagate.
    proc retry {dir p msg opt} {
        variable tries
        lassign $p w tmax t
        set ec [dict get $opt -errorcode]
        if {[lrange $ec 0 1] ni {{CHAR UNSETTLED} {CHAR COARSE}}} { return -code error $msg }
        if {[incr t] >= $tries} { error "$dir: $msg after $tries runs" }
        if {[lindex $ec 1] eq "UNSETTLED"} { set w [fmt [expr {2 * $w}]] } else { set tmax [fmt [lindex $ec 2]] }
        return [list $w $tmax $t]
    }

    # --- the whole characterization ----------------------------------------------------------------
    # jobs: dicts {key dir deck kind ...}; runs up to n at once (scripts/jobs.tcl: a job is done when
    # its process has ended); returns key -> result.
    proc schedule {jobs n} {
        variable done {}
        jobs::run [lmap j $jobs {start $j}] $n char::finished
        return $done
    }
    # the job's run folder is laid out now; ngspice runs from it
    proc start {j} {
        set dir [dict get $j dir]
        prepare $dir [dict get $j deck]
        return [list [command $dir] $j]
    }
    proc finished {j code output secs} {
        variable done; variable tries
        set m [readlog [dict get $j dir] $code]
        if {[dict get $j kind] eq "leak"} { dict set done [dict get $j key] $m; return {} }
        set p [dict get $j p]
        set c [catch {rowresult $m [dict get $j corner] [dict get $j loads] {*}[lrange $p 0 1]} r opt]
        if {$c == 0} { dict set done [dict get $j key] $r; return {} }
        dict set j p [set p [retry [dict get $j dir] $p $r $opt]]
        dict set j deck [rowdeck {*}[dict get $j args] {*}[lrange $p 0 1]]
        return [list [start $j]]
    }
    proc jobs {cell corner out} {
        set fn [func $cell]
        lassign [grid $cell] slews loads
        set J {}
        foreach arc [arcs $fn] {
            foreach s $slews i [lsearch -all $slews *] {
                set p [first $s]
                set a [list $cell $corner $arc $s $loads]
                lappend J [dict create key [list $cell $corner [dict get $arc from] [dict get $arc to] $i] \
                    dir $out/runs/$corner/$cell/[dict get $arc from]-[dict get $arc to]-s$i kind row corner $corner \
                    loads $loads p $p args $a deck [rowdeck {*}$a {*}[lrange $p 0 1]]]
            }
        }
        lappend J [dict create key [list $cell $corner leak] dir $out/runs/$corner/$cell/leak kind leak \
            deck [leakdeck $cell $corner [states $fn]]]
        return $J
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
        set m [dict get $done [list $cell $corner leak]]
        set leak {}; set s 0; set istat {}
        foreach st [states $fn] k [lsearch -all [states $fn] *] {
            set i [expr {-[dict get $m i(vdd$k)]}]
            dict set istat [when $st] $i
            lappend leak [when $st] [fmt [expr {$vdd * $i * 1e12}]]
            set s [expr {$s + $vdd * $i * 1e12}]
        }
        dict set d leakage $leak
        dict set d leakage_avg [fmt [expr {$s / [llength [states $fn]]}]]
        set arcs {}; set cin {}
        foreach arc [arcs $fn] {
            set from [dict get $arc from]; set to [dict get $arc to]
            set T {}
            foreach i [lsearch -all $slews *] {
                set r [dict get $done [list $cell $corner $from $to $i]]
                foreach k [lsearch -all $loads *] {
                    foreach e {r f} {
                        set x [dict get $r $k $e]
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
        # input capacitance per input edge: averaged over the table, its range kept
        set pins {}
        foreach p [dict get $fn inputs] {
            foreach e {rise fall} {
                set v [dict get $cin $p.$e]
                set s 0; foreach x $v { set s [expr {$s + $x}] }
                dict set pins $p ${e}_cap [fmt [expr {$s / [llength $v]}]]
                dict set pins $p ${e}_range [list [fmt [tcl::mathfunc::min {*}$v]] [fmt [tcl::mathfunc::max {*}$v]]]
            }
        }
        dict set d pins $pins
        return $d
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    array set opt [list -jobs 4 -out $top/build/char -cells {} -stepscale 1.0]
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
    foreach corner [dict keys $kit::corners] { foreach c $cells { lappend J {*}[char::jobs $c $corner $out] } }
    # the small-slew rows take the most steps: start them first so the jobs end together
    set J [lsort -integer -index 1 [lmap j $J {list $j [expr {[dict get $j kind] eq "leak" ? 99 : [lindex [dict get $j key] end]}]}]]
    set J [lmap j $J {lindex $j 0}]
    set done [char::schedule $J $opt(-jobs)]
    foreach corner [dict keys $kit::corners] {
        file mkdir $out/$corner
        foreach c $cells {
            set d [char::assemble $c $corner $done]
            set f [open $out/$corner/$c.tcl w]
            puts $f "# $c at $corner: characterized by scripts/characterize.tcl from build/ext/$c/$c.pex.spice"
            dict for {k v} $d { puts $f [list $k $v] }
            close $f
        }
    }
    puts "characterized [llength $cells] cell(s) x [dict size $kit::corners] corners, [llength $J] runs on $opt(-jobs) jobs in [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]] s"
}
