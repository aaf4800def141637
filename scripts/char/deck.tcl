# The characterizer's deck text (scripts/characterize.tcl sources this): the head (kit models, the
# extracted cell, a current-mode cell's Vm), one copy of a cell, a driver's line load, the input ramp,
# a table point's deck of either kind and the leakage deck.
namespace eval char {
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
        lassign [deckparts $cell $corner $arc $slew $load $kind $w $tmax] L M tran
        return [join [concat $L [list ""] [lmap x $M {string cat . $x}] [list ".$tran"] [tail run]] \n]
    }
    # A table row's deck of one kind (one ngspice process): the circuit once, then for each point
    # {load w tmax} of pts in its control section the two load capacitors altered, a transient at that
    # point's window and step, the point's measures (deck's, as commands), a marker line `@@point N'
    # closing its part of the log (rowlog) and the point's vectors destroyed.  Per point it runs the
    # per-point deck's circuit and measures; ngspice start-up with the kit's models (0.12 s) was some
    # 70 % of a small cell's deck.
    proc rowdeck {cell corner arc slew kind pts} {
        set C {}
        foreach pt $pts n [lsearch -all $pts *] {
            lassign $pt load w tmax
            lassign [deckparts $cell $corner $arc $slew $load $kind $w $tmax] L M tran
            # (alter takes the value in farads; the capacitors were written in pF)
            foreach e {r f} { lappend C "alter cl$e = [fmt [expr {$load * 1e-12}]]" }
            lappend C $tran {*}$M "echo @@point $n" "destroy all"
        }
        return [join [concat $L [list "" ".control" "set num_threads=1" "set rndseed=1"] $C [list "quit" ".endc" ".end"]] \n]
    }
    # a point deck's parts: the circuit's lines, the measures and the transient (commands, no dot)
    proc deckparts {cell corner arc slew load kind w tmax} {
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
            lappend M "meas tran d$e trig v($iv) val=$ith td=${t1}n $ie=1 targ v($ov) val=$oth td=${t1}n $oe=1" \
                "meas tran t$e trig v($ov) val=$sa td=${t1}n $oe=1 targ v($ov) val=$sb td=${t1}n $oe=1"
            if {$kind eq "time"} {
                lappend M "meas tran qc$e integ i(vin$e) from=${t1}n to=[fmt [expr {$t1 + $ramp / 2.0}]]n"
            } else {
                lappend M "meas tran qs$e integ i(vdd$e) from=${t1}n to=${te}n" \
                    "meas tran qg$e integ i(vss$e) from=${t1}n to=${te}n" \
                    "meas tran vs$e find v($y$e) at=${t1}n" \
                    "meas tran vq$e find v($y$e) at=[fmt [expr {$te - $w / 4.0}]]n" \
                    "meas tran ve$e find v($y$e) at=${te}n"
            }
        }
        # the run is bounded by steps and by the retry count, never by a wall-clock timeout; it ends a
        # little after the window, so that a measure at the window's end is inside the run
        set tmax [fmt $tmax]
        return [list $L $M "tran ${tmax}n [fmt [expr {$te + 0.02}]]n 0 ${tmax}n"]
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
}
