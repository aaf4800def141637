# The link bench (../shared/notes/LINK-SPEC.md): a link's deck, its ngspice runs, and the figures read
# from the waveforms.  Sourced by link/run.tcl (`make link`) and by the link tests.
#
# A link is a dict: name, includes (netlist files), body (instance lines between the nodes lin, the
# transmitter's input, and lout, the receiver's CMOS output; the counted supply is node vdd), invert
# (1 when lout is the complement of lin), area (um2), probe (an inner node to record, or {}).
# The bench adds the shaper (an ideal source with link::edge edges: its supply is not counted), the
# latch (its D on lout, gate closed, on a supply of its own, not counted) and the supply source.
# Each run writes v(lin), v(lout), the probe and the supply current with wrdata; crossings, delays,
# energies and the per-bit checks are worked out here from those samples.
set top [file dirname [file dirname [file normalize [info script]]]]
source $top/tech/kit.tcl
source $top/tech/wire.tcl
source $top/scripts/spice.tcl
source $top/link/wire.tcl
source $top/scripts/jobs.tcl

namespace eval lb {
    variable top $::top
    variable kitdir $::top/build/link/kitcells   ;# the kit cells' extractions (link/kitcells.tcl)
    proc fmt {x} { return [format %.6g $x] }
    # a results file's rows, written to channel f: one per figure of R ({key words} -> figure -> value),
    # tab-separated: the key's words, the figure, the value (a number in %.6g)
    proc rows {f R} {
        dict for {key figs} $R {
            dict for {fig v} $figs { puts $f [join [list {*}$key $fig [expr {[string is double -strict $v] ? [fmt $v] : $v}]] \t] }
        }
    }

    # PRBS-7: x^7 + x^6 + 1, seed all ones; one period of 127 bits (the new bit is b7 ^ b6, shifted in)
    proc prbs {} {
        set s 0x7f; set bits {}
        for {set i 0} {$i < $link::bits} {incr i} {
            set b [expr {(($s >> 6) ^ ($s >> 5)) & 1}]
            set s [expr {(($s << 1) | $b) & 0x7f}]
            lappend bits $b
        }
        return $bits
    }
    # rising transitions per bit of the PRBS, cyclically (the wire's own full-swing energy per bit is
    # this x C x VDD^2)
    proc rising {} {
        set bits [prbs]; set up 0
        foreach a $bits b [concat [lrange $bits 1 end] [lindex $bits 0]] { if {!$a && $b} { incr up } }
        return [list $up [llength $bits]]
    }
    # ports of the first subcircuit in an extracted netlist
    proc ports {file} {
        set f [open $file]; set t [read $f]; close $f
        set D [spice::subckts $t]
        if {![dict size $D]} { error "$file: no .subckt" }
        lassign [lrange $D 0 1] name p
        return [list $name $p]
    }
    # an instance line: conn maps port names to nodes; every port must be connected
    proc inst {iname file conn} {
        lassign [ports $file] sub p
        set nodes [lmap x $p {
            if {![dict exists $conn $x]} { error "$iname: port $x of $sub not connected" }
            dict get $conn $x
        }]
        return "X$iname [join $nodes] $sub"
    }
    # a cell's SIZE in a LEF file: {w h} (um).  (In one expression `MACRO c.*?SIZE ...' Tcl makes every
    # quantifier non-greedy, and the height read 5.04 as 5: the macro is found first, then its SIZE.)
    proc lefsize {lef cell} {
        set f [open $lef]; set t [read $f]; close $f
        if {![regexp -indices "MACRO $cell\\M" $t at] || ![regexp -start [lindex $at 0] {SIZE ([0-9.]+) BY ([0-9.]+)} $t -> w h]} {
            error "no SIZE for $cell in $lef"
        }
        return [list $w $h]
    }
    # LEF area of a kit cell (um2)
    proc kitarea {cell} { lassign [lefsize [kit::path sclef] $cell] w h; return [expr {$w * $h}] }

    # The kit's repeated line: k equal segments of a length-um reference wire, a repeater (a kit
    # inverter or buffer) before each, the receiving inverter at the far end; r at the corner's
    # temperature.  opts: -c (fF/um, the wire's capacitance; default the kit's), -sections (per mm).
    proc kitline {cell k length corner args} {
        variable kitdir
        array set o [list -c [wire::c] -sections $wire::sections]
        array set o $args
        set o(-temp) [lindex [dict get $link::corners $corner] 2]
        set f [file join $kitdir $cell.pex.spice]
        set rx [file join $kitdir $link::receiver.pex.spice]
        set seg [expr {double($length) / $k}]
        set L [list [wire::rc wseg $seg [wire::r $o(-temp)] $o(-c) $o(-sections)]]
        set out [expr {[string match *_inv_* $cell] ? "Y" : "X"}]
        for {set i 1} {$i <= $k} {incr i} {
            set a [expr {$i == 1 ? "lin" : "w$i"}]
            lappend L [inst r$i $f [dict create A $a $out d$i VDD vdd VSS 0]]
            set b [expr {$i == $k ? "far" : "w[expr {$i + 1}]"}]
            lappend L "Xw$i d$i $b wseg"
        }
        lappend L [inst rx $rx [dict create A far Y lout VDD vdd VSS 0]]
        set inv [expr {([string match *_inv_* $cell] ? $k : 0) + 1}]
        return [dict create name "$cell x $k" includes [list $f $rx] body [join $L \n] invert [expr {$inv % 2}] \
            area [expr {$k * [kitarea $cell] + [kitarea $link::receiver]}] probe far \
            cell $cell k $k length $length opts [array get o]]
    }

    # --- decks -----------------------------------------------------------------------------------
    # bits of the PRBS's tail played before the measured period at bit time T (ns)
    proc lead {T} { return [expr {min($link::bits, int(ceil($link::lead / double($T))))}] }
    # stim: {step H} (0 -> 1 at 1 ns, held H ns, -> 0, held H ns) or {prbs T} (bit time T ns: the
    # PRBS's last `lead' bits, then one whole period, measured).  opts: -tmax (ns), -per_bit.
    proc deck {lk corner stim args} {
        variable kitdir
        array set o [list -tmax $link::tmax -per_bit $link::per_bit]
        array set o $args
        lassign [dict get $link::corners $corner] model vdd temp
        set e $link::edge
        set L [list "* vireo-link link bench: [dict get $lk name], $corner, $stim" \
            ".lib [kit::path mosmodels] $model" ".temp $temp"]
        foreach f [lsort -unique [concat [dict get $lk includes] [list [file join $kitdir $link::latch.pex.spice]]]] { lappend L ".include $f" }
        lappend L [dict get $lk body]
        lappend L "Vsup vdd 0 $vdd" "Vlat vddl 0 $vdd" \
            [inst lat [file join $kitdir $link::latch.pex.spice] [dict create D lout GATE 0 Q q VDD vddl VSS 0]]
        switch [lindex $stim 0] {
            step {
                set H [lindex $stim 1]
                set pwl [list 0 0 1 0 [expr {1 + $e}] $vdd [expr {1 + $H}] $vdd [expr {1 + $H + $e}] 0]
                set tstop [expr {1 + 2 * $H}]
                set tmax $o(-tmax)
            }
            prbs {
                # (a whole-number bit time would make T/per_bit an integer division)
                set T [expr {double([lindex $stim 1])}]
                set all [prbs]; set nb [llength $all]
                set bits [concat [lrange $all end-[expr {[lead $T] - 1}] end] $all]
                set pwl [list 0 [expr {[lindex $bits 0] * $vdd}]]
                set prev [lindex $bits 0]
                for {set i 1} {$i < [llength $bits]} {incr i} {
                    set b [lindex $bits $i]
                    if {$b != $prev} { lappend pwl [expr {$i * $T}] [expr {$prev * $vdd}] [expr {$i * $T + $e}] [expr {$b * $vdd}] }
                    set prev $b
                }
                # a bit beyond the period, so the last bit's window is simulated whole
                set tstop [expr {([llength $bits] + 1) * $T + $link::lead / 4.0}]
                set tmax [expr {min($o(-tmax), $T / $o(-per_bit))}]
            }
        }
        lappend L "Vin lin 0 PWL([join [lmap {t v} $pwl {string cat [fmt $t]n " " [fmt $v]}] { }])"
        set vecs [list v(lin) v(lout)]
        if {[dict get $lk probe] ne ""} { lappend vecs v([dict get $lk probe]) }
        lappend vecs i(vsup)
        # a step's run first finds the DC operating points with the input low and high (the levels a
        # settled node must be within link::settle of: step_figures)
        set dc {}
        if {[lindex $stim 0] eq "step"} {
            lappend dc "dc Vin 0 [fmt $vdd] [fmt $vdd]"
            foreach n [settle_nodes $lk] { lappend dc "meas dc dc0_$n find v($n) at=0" "meas dc dc1_$n find v($n) at=[fmt $vdd]" }
        }
        lappend L ".tran [fmt $tmax]n [fmt $tstop]n 0 [fmt $tmax]n" ".control" "set num_threads=1" \
            "set wr_singlescale" "set wr_vecnames" "option numdgt=9" {*}$dc "run" "wrdata wave.txt [join $vecs]" "quit" ".endc" ".end"
        return [join $L \n]
    }
    # a run folder: the deck and the kit's .spiceinit; the command that runs ngspice there
    proc prepare {dir text} {
        file delete -force $dir; file mkdir $dir
        file copy -force [kit::path spiceinit] $dir/.spiceinit
        set f [open $dir/deck.sp w]; puts $f $text; close $f
        return [list sh -c {cd "$1" && exec env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b deck.sp > log 2>&1} sh $dir]
    }
    # the waveform: dict of column name -> list (time first)
    proc wave {dir code} {
        if {$code != 0 || ![file exists $dir/wave.txt]} {
            set f [open $dir/log]; set log [read $f]; close $f
            error "ngspice failed in $dir (exit $code): [lindex [regexp -inline -line {^.*[Ee]rror.*$} $log] 0]"
        }
        set f [open $dir/wave.txt]; set t [read $f]; close $f
        set lines [split [string trim $t] \n]
        set names [lindex $lines 0]
        set cols [lmap n $names {list}]
        foreach l [lrange $lines 1 end] {
            set i 0
            foreach x $l { lset cols $i end+1 $x; incr i }
        }
        set w {}
        foreach n $names c $cols { dict set w [string tolower $n] $c }
        if {[llength [dict get $w time]] < 10} { error "$dir: a waveform of [llength [dict get $w time]] points" }
        return $w
    }
    # crossings of level: list of {time dir} (dir 1 rising, 0 falling), linear between samples
    proc crossings {t v level} {
        set r {}
        set pv [lindex $v 0]; set pt [lindex $t 0]
        foreach x [lrange $t 1 end] y [lrange $v 1 end] {
            if {($pv < $level) != ($y < $level)} {
                lappend r [list [expr {$pt + ($level - $pv) * ($x - $pt) / ($y - $pv)}] [expr {$y >= $level}]]
            }
            set pv $y; set pt $x
        }
        return $r
    }
    # value at time x (linear), from index hint upwards; returns {value index}
    proc at {t v x {i 0}} {
        set n [llength $t]
        while {$i < $n - 2 && [lindex $t $i+1] < $x} { incr i }
        set a [lindex $t $i]; set b [lindex $t $i+1]
        set y [expr {[lindex $v $i] + ([lindex $v $i+1] - [lindex $v $i]) * ($x - $a) / double($b - $a)}]
        return [list $y $i]
    }
    # energy (pJ) drawn from the counted supply over [a, b] ns (trapezoids on the samples)
    proc energy {w vdd a b} {
        set t [dict get $w time]; set i [dict get $w i(vsup)]
        set q 0.0
        set pt [lindex $t 0]; set pi [lindex $i 0]
        foreach x [lrange $t 1 end] y [lrange $i 1 end] {
            set lo [expr {max($pt, $a * 1e-9)}]; set hi [expr {min($x, $b * 1e-9)}]
            if {$hi > $lo} {
                # the current at lo and hi on this piece, then its trapezoid
                set s [expr {($y - $pi) / ($x - $pt)}]
                set ilo [expr {$pi + $s * ($lo - $pt)}]; set ihi [expr {$pi + $s * ($hi - $pt)}]
                set q [expr {$q + ($ilo + $ihi) / 2.0 * ($hi - $lo)}]
            }
            set pt $x; set pi $y
        }
        # the source's current is positive into its + terminal: drawn = -i
        return [expr {-$q * $vdd * 1e12}]
    }

    # the nodes a step must leave settled: the output and the probe (the line's far end)
    proc settle_nodes {lk} { return [concat lout [dict get $lk probe]] }
    # The figures of a finished run in dir (ngspice's exit status code): step or PRBS as stim says.
    proc figures {dir lk corner stim code} {
        set w [wave $dir $code]
        set vdd [lindex [dict get $link::corners $corner] 1]
        if {[lindex $stim 0] eq "step"} {
            # the DC operating points the step's deck measured first
            set f [open $dir/log]; set log [read $f]; close $f
            set ops {}
            foreach n [settle_nodes $lk] { foreach in {0 1} {
                if {![regexp -line "^dc${in}_$n\\s+=\\s+(\\S+)" $log -> v] || ![string is double -strict $v]} { error "$dir: no DC operating point of $n (input $in) in its log" }
                dict set ops $n $in $v
            } }
            return [step_figures $w $lk $vdd [lindex $stim 1] $ops]
        }
        return [prbs_figures $w $lk $vdd [lindex $stim 1]]
    }
    # After a failed run (error r, options opt, the try'th): the stimulus to run next, a step held
    # twice as long while the output has not settled (at most three times); other errors propagate.
    proc retry {stim r opt try} {
        if {[dict get $opt -errorcode] ne {LINK UNSETTLED} || $try >= 3} { return -code error $r }
        return [list step [expr {2 * [lindex $stim 1]}]]
    }
    # One run at once (tests), with retries.
    proc simulate {dir lk corner stim args} {
        for {set try 0} {1} {incr try} {
            set code [catch {exec {*}[prepare $dir [deck $lk $corner $stim {*}$args]]}]
            if {![catch {figures $dir $lk $corner $stim $code} r opt]} { return $r }
            set stim [retry $stim $r $opt $try]
        }
    }
    # a re-run figure against a committed one: within link::ci_tol
    proc agree {new old} { return [expr {abs($new - $old) <= $link::ci_tol * abs($old)}] }

    # --- figures ---------------------------------------------------------------------------------
    # A step run: delays (ns) input rise -> output edge and input fall -> output edge, the output's
    # polarity, the probe's delays too; settled (LINK-SPEC) = the output and the probe (the line's far
    # end) within link::settle of their DC operating points (ops: node -> {0 V 1 V}, input low and
    # high) at the end of each hold, so that each edge starts from a settled line.  Errors with code
    # {LINK UNSETTLED} when not settled.
    proc step_figures {w lk vdd H ops} {
        set t [dict get $w time]
        set e $link::edge
        set res {}
        foreach node [concat lout [dict get $lk probe]] {
            set v [dict get $w v($node)]
            set X [crossings $t $v [expr {$vdd / 2.0}]]
            foreach {edge t0 t1} [list rise [expr {1 + $e / 2}] [expr {1 + $H}] fall [expr {1 + $H + $e / 2}] [expr {1 + 2 * $H}]] {
                set in [lmap x $X {if {[lindex $x 0] > $t0 * 1e-9 && [lindex $x 0] < $t1 * 1e-9} {set x} else continue}]
                if {[llength $in] != 1} { return -code error -errorcode {LINK UNSETTLED} "$node: [llength $in] crossings after the input's $edge" }
                lassign [lindex $in 0] tc dir
                dict set res $node $edge [expr {$tc * 1e9 - $t0}]
                dict set res $node $edge.dir $dir
                # (the input is high at the end of the rise's hold, low at the end of the fall's)
                lassign [at $t $v [expr {$t1 * 1e-9}]] vend
                set op [dict get $ops $node [expr {$edge eq "rise"}]]
                if {abs($vend - $op) > $link::settle} {
                    return -code error -errorcode {LINK UNSETTLED} "$node: [fmt $vend] V at the end of the $edge hold, [fmt $op] V settled"
                }
            }
        }
        set inv [expr {[dict get $res lout rise.dir] == 0}]
        if {$inv != [dict get $lk invert]} { error "[dict get $lk name]: output polarity [expr {$inv ? "inverted" : "true"}], expected the other" }
        dict set res delay [dict create rise [dict get $res lout rise] fall [dict get $res lout fall] \
            mean [expr {([dict get $res lout rise] + [dict get $res lout fall]) / 2.0}]]
        return $res
    }
    # A PRBS run at bit time T (ns), the period after the lead-in measured: energy per bit (pJ), the delay
    # of each input transition to the output's (median, ns), and whether every bit was received
    # (LINK-SPEC: window centre on the right side of VDD/2, the 10/90 % level reached within the
    # window, transitions matching in number and polarity); the eye width (ns) at the 10/90 % levels.
    proc prbs_figures {w lk vdd T} {
        set t [dict get $w time]; set vi [dict get $w v(lin)]; set vo [dict get $w v(lout)]
        set bits [prbs]; set nb [llength $bits]
        set P [expr {$nb * $T}]; set P0 [expr {[lead $T] * $T}]
        set inv [dict get $lk invert]
        set half [expr {$vdd / 2.0}]
        set XI [lmap x [crossings $t $vi $half] {list [expr {[lindex $x 0] * 1e9}] [lindex $x 1]}]
        set XO [lmap x [crossings $t $vo $half] {list [expr {[lindex $x 0] * 1e9}] [lindex $x 1]}]
        # transitions in number and polarity: the run starts settled, so the output's j-th crossing
        # answers the input's j-th; every input transition up to the measured period's end must have
        # its answer, later than itself and in the right direction
        set a [expr {$P0 - $T / 2}]
        set J [lmap x $XI {expr {[lindex $x 0] >= $a && [lindex $x 0] < $a + $P}}]
        set last [lindex [lsearch -all $J 1] end]
        set why {}
        set D {}
        foreach x [lrange $XI 0 $last] y [lrange $XO 0 $last] in $J {
            if {$y eq ""} { lappend why "input transition at [format %.3f [lindex $x 0]] ns: no output transition"; break }
            if {[lindex $y 1] != ([lindex $x 1] ^ $inv)} { lappend why "output transition at [format %.3f [lindex $y 0]] ns in the wrong direction"; break }
            set d [expr {[lindex $y 0] - [lindex $x 0]}]
            if {$d <= 0} { lappend why "output transition at [format %.3f [lindex $y 0]] ns before the input's"; break }
            if {$in} { lappend D $d }
        }
        # the run ends settled (a bit and link::lead/4 after the last edge): as many output
        # transitions as input ones in all, so none was lost and none added
        if {![llength $why] && [llength $XO] != [llength $XI]} { lappend why "[llength $XO] output transitions in all against the input's [llength $XI]" }
        set r [dict create energy [expr {[energy $w $vdd $P0 [expr {$P0 + $P}]] / $nb}] transitions [llength $D]]
        if {[llength $why]} { dict set r ok 0; dict set r why $why; dict set r median 0; dict set r worst 0; dict set r eye 0; return $r }
        set Ds [lsort -real $D]
        set n [llength $Ds]
        set med [expr {$n % 2 ? [lindex $Ds [expr {$n / 2}]] : ([lindex $Ds [expr {$n / 2 - 1}]] + [lindex $Ds [expr {$n / 2}]]) / 2.0}]
        dict set r median $med
        dict set r worst [lindex $Ds end]
        # each bit's window [t_i + D, t_i + D + T], t_i the bit's start (its edge's 50 % point); the eye
        # at the 10/90 % levels: the offsets valid for every bit, sampled at 64 points
        set m 64
        set valid [lrepeat $m 1]
        set k 0; set bad 0
        for {set i 0} {$i < $nb} {incr i} {
            set want [expr {[lindex $bits $i] ^ $inv}]
            set t0 [expr {$P0 + $i * $T + $link::edge / 2 + $med}]
            set reached 0
            lassign [at $t $vo [expr {$t0 * 1e-9}] $k] - k
            set k0 $k
            for {set j 0} {$j <= $m} {incr j} {
                lassign [at $t $vo [expr {($t0 + $T * $j / double($m)) * 1e-9}] $k] y k
                set past [expr {$want ? $y >= 0.9 * $vdd : $y <= 0.1 * $vdd}]
                if {$past} { set reached 1 }
                if {$j < $m && !$past} { lset valid $j 0 }
                if {$j == $m / 2 && (($y > $half) != $want)} { incr bad; lappend why "bit $i: centre on the wrong side" }
            }
            if {!$reached} { incr bad; lappend why "bit $i: 10/90 % level not reached" }
            set k $k0
        }
        set best 0; set run 0
        foreach x $valid { if {$x} { incr run; set best [expr {max($best, $run)}] } else { set run 0 } }
        dict set r eye [expr {$best * $T / $m}]
        dict set r ok [expr {![llength $why]}]
        dict set r why [lrange $why 0 4]
        return $r
    }

    # --- running many: a task is a link, a corner, a stimulus, bench options, a run-folder tag (under
    # rundir) and a continuation called with the figures, which returns further tasks ------------------
    variable rundir ""
    variable runs 0
    proc task {lk corner stim opts tag cont} {
        return [dict create lk $lk corner $corner stim $stim opts $opts tag $tag cont $cont try 0]
    }
    proc job {t} {
        variable rundir
        set dir $rundir/[dict get $t tag]
        return [list [prepare $dir [deck [dict get $t lk] [dict get $t corner] [dict get $t stim] {*}[dict get $t opts]]] [dict set t dir $dir]]
    }
    proc finished {t code output secs} {
        variable runs; incr runs
        set stim [dict get $t stim]
        if {[catch {figures [dict get $t dir] [dict get $t lk] [dict get $t corner] $stim $code} r opt]} {
            if {[catch {retry $stim $r $opt [dict get $t try]} next]} { error "[dict get $t dir]: $next" }
            dict incr t try
            dict set t stim $next
            return [list [job $t]]
        }
        file delete [dict get $t dir]/wave.txt
        return [lmap x [{*}[dict get $t cont] $r] {job $x}]
    }
    # run tasks (and the tasks they give) n at a time
    proc runall {tasks n} { jobs::run [lmap x $tasks {job $x}] $n lb::finished }
    # The maximum rate (LINK-SPEC): the range's low end must pass; then link::rate_steps bisections
    # between the highest passing and the lowest failing rate (the high end taken as failing).  i counts
    # steps (-1: the low end's run); the figures go to {*}put key figure value: max_rate (0 when the low
    # end fails), and at that rate eye, energy_max and delay_prbs_median_max.
    proc bisect {lk corner tag put key {lo ""} {hi ""} {i -1} {last {}}} {
        if {$lo eq ""} { set lo $link::rate_lo; set hi $link::rate_hi }
        set rate [expr {$i < 0 ? $lo : ($lo + $hi) / 2.0}]
        return [list [task $lk $corner [list prbs [expr {1.0 / $rate}]] {} $tag/rate$i [list lb::bisected $lk $corner $tag $put $key $lo $hi $i $rate $last]]]
    }
    proc bisected {lk corner tag put key lo hi i rate last r} {
        if {$i < 0} {
            if {![dict get $r ok]} { {*}$put $key max_rate 0; return {} }
            set last [list $rate $r]
        } elseif {[dict get $r ok]} { set lo $rate; set last [list $rate $r] } else { set hi $rate }
        if {[incr i] < $link::rate_steps} { return [bisect $lk $corner $tag $put $key $lo $hi $i $last] }
        lassign $last rate r
        {*}$put $key max_rate $rate
        {*}$put $key eye [dict get $r eye]
        {*}$put $key energy_max [dict get $r energy]
        {*}$put $key delay_prbs_median_max [dict get $r median]
        return {}
    }
}
