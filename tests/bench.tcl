# The Liberty bench: an independent check of the committed Liberty files against our own ngspice runs on
# the EXTRACTED netlists (build/ext/<c>/<c>.pex.spice, subckt ctx_<c>: the cell between two taps).
# Written apart from scripts/characterize.tcl and sharing no code with it: its own decks, waveforms
# written by ngspice `wrdata' at a step the bench sets itself (below: its own rule from its own
# measured edges), crossings, charges and energies found here in Tcl.
#   bench::measure CELL CORNER DIR ?-step PS? ?-points LIST? ?-caps all|none|LIST?
#                                        -> dict of simulated figures (runs ngspice, one folder per deck);
#                                           -step: every deck at PS ps (no rule), -points: these timing
#                                           points (default: the cell's, bench::cellpoints), -caps:
#                                           which pin-capacitance decks (default all); the step of each
#                                           timing point in its `step', of each capacitance deck in `capsteps'
#   bench::check LIBFILE CELL CORNER M   -> list of failure strings "<key>: table .. sim .. (tolerance ..)"
# A key is "<cell> <where> <entry> [at ...]" (the entry is its third word); bench::check also leaves one
# line per comparison in bench::lines and their count in bench::compared.
# Inputs, outputs and the function come from the Liberty (the committed file, at measure time); only
# lib::read and its lookups (scripts/libcompare.tcl) are shared with the flow.
# A current-mode cell (docs/cms-liberty.md) is measured by what its cells/<c>/<c>.cms.tcl states (its
# role, line pin, receiver and the line swing S) and by the bench's own Vm: the receiver's DC level
# with its line left to itself.  A driver's line is terminated by that receiver in every deck; a
# receiver's line is driven between Vm - S/2 and Vm + S/2; a line's delay point is Vm, its slew points
# Vm -/+ 0.3 S.
set bench_repo [file dirname [file dirname [file normalize [info script]]]]
if {![namespace exists ::kit]} { source $bench_repo/tech/kit.tcl }
if {![namespace exists ::lib]} { source $bench_repo/scripts/libcompare.tcl }
if {![namespace exists ::link]} { source $bench_repo/tech/wire.tcl }

namespace eval bench {
    variable repo $::bench_repo
    # The time step of a timing deck (tstep = tmax), the bench's own rule, from the bench's own runs
    # (never the Liberty's or the characterizer's figures): at most step_max, and at most 1/edge_steps
    # of that point's fastest output edge, the smaller of its rise and fall 20-80 % transitions as the
    # bench measures them (a line's: between its slew points).  A first run at step_max; when the edge
    # it measured asks for a finer step, a rerun at edge/edge_steps in the same window, accepted when
    # its step is within step_slack of its own edge/edge_steps (slack: the finer step moves the
    # measured edge a little; one rerun sufficed at every point of every cell), at most step_tries
    # runs.  The window's settle retries (tries) come on top, as before.
    # Against 1 ps at all 12 points of every cell at both corners, and 0.25 ps (or a fifth of the
    # rule's step) at all of vl_inv_1's and vl_rx_1's and the drivers' fastest (docs/reports/bench-step.md):
    # delays within 0.07 %, energies 0.17 %, a line's transitions 0.1 %; a CMOS output's transitions
    # up to 0.5 % at edges of 20-40 ps (0.24 of the on-grid tolerance at most: ten samples across an
    # edge that bends at its 80 % end), the rule's largest error; the 1 ps step's own was 0.24 %.
    # step_max: the input ramp's ends are breakpoints (a linear ramp between them is exact), and over
    # the longest windows (13-30 ns) 5 ps moved no energy by 0.1 %.  tests/stage1/bench_converged.tcl
    # measures fixed points against a finer step on every landing.  CPU: with the driver points
    # below, 0.27 of the fixed 1 ps step's (1372 s) over all cells and corners.
    variable step_max 5
    variable edge_steps 10
    variable step_slack 0.1
    variable step_tries 3
    # A pin-capacitance deck (pincaps: one per input slew) runs at most step_max and at most
    # 1/cap_ramp_steps of its input ramp: the charge up to the ramp's 50 % point moved 1.6 % at 5 ps
    # on the fastest ramp (31 ps) and 0.22 % at 1 ps; at ramp/60 (0.52 ps there, step_max from the
    # 0.32 ns slew on) it is within 0.15 % of 0.25 ps at every grid point (tt, every cell) and 0.16 %
    # of 1 ps (both corners), for about half the 1 ps step's CPU (a driver's decks, 16 copies of the
    # cell with its line: 30-40 s against 50-85 s).
    # The line capacitance's sine deck (linecap, 10 ns) runs at step_max: within 0.002 % of 0.25 ps.
    variable cap_ramp_steps 60
    # settled: a window's end finds the output within this fraction of VDD of a rail (0.12 mV: at
    # 0.3 pF the load's charge left over is then 0.04 fJ, 0.5 % of the smallest energy per cycle there),
    # else rerun with a doubled window (at most `tries' runs)
    variable settle 0.0001
    # a line settles to its DC level (of the state the edge ends in), not to a rail: within this
    # fraction of its swing (0.2 mV of 170-230 mV; the line's left-over charge is then 0.3 fJ at 1.6 pF)
    variable settle_line 0.001
    variable tries 3
    # Timing points, as fractional indices {slew load} into the table's grid (x.5 = midway between two
    # grid points; e = the last index).  On the grid: the four corners (both ends of both axes), and
    # two in the region slew >= 0.64 ns, load <= 0.02 pF, where a characterizer step of ramp/30 once put
    # the transition tables up to 16 % high.
    # Off the grid: near all four corners, near an FO4 stage (2.5, 3.5), and in that same region.
    # Rise and fall figures differ most at the large-load corners (delays, transitions: 15-25 %) and
    # at (e-2, e-3) and (e, e) (energies: 3-5 %); bench::check asserts that the points tell them apart.
    variable points {
        {0 0} {0 e} {e 0} {e e} {e-2 e-3} {e-1 1}
        {0.5 0.5} {e-0.5 e-0.5} {0.5 e-0.5} {e-0.5 0.5} {2.5 3.5} {e-1.5 1.5}
    }
    # A current-mode line driver's points (its .cms.tcl says role driver; its terminated line settles
    # for up to 30 ns a point): where the damages of tests/stage1/liberty_bench_damage.tcl bite, each
    # point tried alone against each damage (both drivers, both corners; docs/reports/bench-step.md):
    #   {0 0}      all three rise/fall swaps (delay, transition, power) but vl_wdrv_1's delay swap at
    #              tt; the damage test's rise_power case at 0.9/1.1 tolerances (on the grid)
    #   {0 e}      all three swaps, everywhere; the damage test's cell_rise case (on the grid)
    #   {e e}      the delay and power swaps everywhere, the transition swap but vl_sdrv_1's at slow
    #   {e-2 e-3}  the power swap everywhere (rise and fall energies apart: 3-38 tolerances)
    #   {2.5 3.5}  off the grid, where every entry is compared off the grid; the damage test's
    #              cell_fall case
    # A doubled table is caught at any point; the other seven points catch no damage these miss, and
    # bench::check's discern (rise from fall, > 2 tolerances) passes on these five.  And where the
    # table strays most from the simulation (the 1 ps bench at all 12 points, docs/reports/bench-step.md:
    # each entry's worst point, so that those kept bound the rest on that data):
    #   {e-0.5 0.5} the bilinear interpolation's worst, slow ramp into a short line (delays and
    #              transitions, up to 0.45 tolerances); {e-1.5 1.5} its next (vl_sdrv_1's transitions
    #              at tt); {e 0} vl_sdrv_1's fall energy (0.47 tolerances at tt); {e-0.5 e-0.5}
    #              vl_sdrv_1's rise energy at tt
    variable driver_points {{0 0} {0 e} {e e} {e-2 e-3} {2.5 3.5} {e-0.5 0.5} {e-1.5 1.5} {e 0} {e-0.5 e-0.5}}

    # --- tolerances, each with its reason (a spec is {relative absolute}: the larger applies) -------
    # Delays and transitions ON the grid: the table point was simulated on this very netlist, only
    # the characterizer's time step and measurement differ (the bench's own step rule moves delays
    # < 0.07 %, transitions < 0.5 % against 0.25 ps): 2 %, or 0.5 ps at the fastest points (20 ps);
    # a factor 2 and the rise/fall swaps (15-25 % apart at the chosen points) are far outside.
    variable tol_time_on  {0.02 0.0005}
    # OFF the grid the bilinear interpolation's own error adds: up to 4.3 % for delays and
    # transitions over all 49 midpoints of this grid (simulated both corners), so 7 % or 2 ps.
    variable tol_time_off {0.07 0.002}
    # Internal energy ON the grid: same definition, same netlist, charges integrated exactly
    # (trapezoids on ngspice's own trapezoidal steps); the bench's figures move < 0.17 % between its
    # step rule and 1 or 0.25 ps, < 0.05 % between windows of 1x and 3x: 1 %, which still tells
    # rise_power from fall_power (an inverter's differ by 3-6 % at best).  The 0.01 fJ floor is far
    # below every value.
    variable tol_energy_on  {0.01 0.00001}
    # OFF the grid the interpolation errs up to 6.8 % for energies (midpoint sweep, (6.5, 6.5)): 8 %.
    variable tol_energy_off {0.08 0.00001}
    # Pin capacitance (kit definition) on the same netlist: 2 % (the charge up to the 50 % crossing,
    # within 0.15 % of a 0.25 ps step's at the bench's step; window rules move it well under 1 %);
    # the range's ends are 20 % apart.
    variable tol_cap 0.02
    # Leakage: the same DC operating point on the same netlist: 2 % (solver tolerances, gmin).
    variable tol_leak 0.02
    # A current-mode cell's internal energy is a small difference: its supply charge over the window
    # less its static current (tens of uA) over the window, 0.2-0.6 pJ in the bench's windows; a
    # driver's crosses zero as the load grows.  The floor of its tolerance: this fraction of the
    # static energy subtracted (0.1-0.3 fJ where that is large; rise and fall differ by 0.5-10 fJ).
    variable static_floor 0.0005
    # A line's capacitance (small-signal, at Vm): a sine of amp V about Vm at half the link's rate
    # (tech/wire.tcl: a 1010 pattern's fundamental; the receiver's input capacitance falls from 64 to
    # 30 fF between 10 MHz and 1 GHz, its amplifier's Miller part rolling off), its current's component
    # in quadrature over `cycles' periods after one settling period.  Small: at 2 mV the receiver's
    # later stages already clip and the figure falls 2.7 % (0.5 mV: within 0.1 % of the AC analysis).
    variable sine {amp 0.0005 cycles 4}
    # A rail is a logic level when the output is within this fraction of VDD of it at DC.
    variable level 0.1
    # A rise/fall (or min/max) pair is told apart when the two simulated values differ by more than
    # this many tolerances at some point: a swap then fails there whichever way the table errs.
    variable discern 2.0

    variable lines {}
    variable compared 0

    # --- the Liberty function: ! ' ^ & * space | + ( ) 0 1, precedence NOT, XOR, AND, OR -------------
    proc fval {e vals} {
        set t [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[01]|[!'&*|+^()]} $e]
        if {[join $t ""] ne [regsub -all {\s} $e ""]} { error "function `$e': cannot read" }
        set i 0
        set v [f_or $t i $vals]
        if {$i != [llength $t]} { error "function `$e': unexpected `[lindex $t $i]'" }
        return $v
    }
    proc f_or {t iv vals} {
        upvar 1 $iv i
        set v [f_and $t i $vals]
        while {[lindex $t $i] in {| +}} { incr i; set v [expr {$v | [f_and $t i $vals]}] }
        return $v
    }
    proc f_and {t iv vals} {
        upvar 1 $iv i
        set v [f_xor $t i $vals]
        while 1 {
            set k [lindex $t $i]
            if {$k in {& *}} { incr i } elseif {!($k eq "(" || $k eq "!" || [regexp {^[A-Za-z_01]} $k])} break
            set v [expr {$v & [f_xor $t i $vals]}]   ;# `&', `*' or two operands side by side
        }
        return $v
    }
    proc f_xor {t iv vals} {
        upvar 1 $iv i
        set v [f_not $t i $vals]
        while {[lindex $t $i] eq "^"} { incr i; set v [expr {$v ^ [f_not $t i $vals]}] }
        return $v
    }
    proc f_not {t iv vals} {
        upvar 1 $iv i
        set k [lindex $t $i]; incr i
        if {$k eq "!"} { return [expr {![f_not $t i $vals]}] }
        if {$k eq "("} {
            set v [f_or $t i $vals]
            if {[lindex $t $i] ne ")"} { error "function: no `)'" }
            incr i
        } elseif {$k in {0 1}} { set v $k } elseif {[dict exists $vals $k]} { set v [dict get $vals $k] } else {
            error "function: unknown pin `$k'"
        }
        while {[lindex $t $i] eq "'"} { incr i; set v [expr {!$v}] }
        return $v
    }

    # --- what a current-mode cell states (cells/<c>/<c>.cms.tcl, a Tcl dict) ------------------------
    # {} for a CMOS cell, else dict role line rx S: the receiver of its line (itself, or the one a
    # driver names) and the line swing S (the receiver's smallest stated swing)
    proc cmsinfo {cell} {
        variable repo
        set read {{c} {
            set f [open $::bench_repo/cells/$c/$c.cms.tcl]; set t [read $f]; close $f
            return [regsub -all -line {^\s*#.*$} $t ""]
        }}
        if {![file exists $repo/cells/$cell/$cell.cms.tcl]} { return {} }
        set d [apply $read $cell]
        set rx [expr {[dict get $d role] eq "driver" ? [dict get $d receiver] : $cell}]
        set s [lindex [dict get [apply $read $rx] swing pp] 0]
        return [dict create role [dict get $d role] line [dict get $d line] rx $rx S $s \
            with [expr {[dict exists $d companion] ? [dict get $d companion] : ""}]]
    }

    # --- what the Liberty says about a cell -------------------------------------------------------
    # dict inputs {..} outputs {..} func {OUT expr ..} (pins in the file's order)
    proc cellinfo {tree cell} {
        set in {}; set out {}; set func {}
        foreach p [lib::groups [lib::cell $tree $cell] pin] {
            set name [lindex $p 2]; set ch [lindex $p 3]
            switch [lib::attr $ch direction] {
                input  { lappend in $name }
                output { lappend out $name; dict set func $name [lib::attr $ch function] }
            }
        }
        return [dict create inputs $in outputs $out func $func]
    }
    # input states in counting order, the first input the most significant: list of dicts pin -> 0/1
    proc states {inputs} {
        set n [llength $inputs]
        set S {}
        for {set k 0} {$k < (1 << $n)} {incr k} {
            set s {}
            foreach p $inputs i [lsearch -all $inputs *] { dict set s $p [expr {($k >> ($n - 1 - $i)) & 1}] }
            lappend S $s
        }
        return $S
    }
    proc statename {s} { return [join [lmap {p v} $s {expr {$v ? $p : "!$p"}}] &] }
    # Arcs from the function: for each output and each input it depends on, the side inputs: the first
    # sensitizing state of the other inputs in counting order, the first other input changing fastest.
    # (A cell with several sensitizing states needs `when' in its Liberty to say which one a table is.)
    proc arcs {info} {
        set A {}
        foreach o [dict get $info outputs] {
            set e [dict get $info func $o]
            foreach p [dict get $info inputs] {
                set others [lsearch -all -inline -not -exact [dict get $info inputs] $p]
                for {set k 0} {$k < (1 << [llength $others])} {incr k} {
                    set side {}
                    foreach q $others i [lsearch -all $others *] { dict set side $q [expr {($k >> $i) & 1}] }
                    if {[fval $e [dict merge $side [list $p 0]]] != [fval $e [dict merge $side [list $p 1]]]} {
                        lappend A [dict create from $p to $o side $side]
                        break
                    }
                }
            }
        }
        return $A
    }
    proc libattr {tree name} { return [lib::attr [lib::library $tree] $name] }
    # thresholds (fractions): delay th. of inputs/outputs, slew lo/hi, per edge (rise, fall)
    proc thresholds {tree} {
        set th {}
        foreach e {rise fall} {
            foreach {k a} [list in input_threshold_pct_$e out output_threshold_pct_$e \
                               lo slew_lower_threshold_pct_$e hi slew_upper_threshold_pct_$e] {
                dict set th $k$e [expr {[libattr $tree $a] / 100.0}]
            }
        }
        if {![catch {libattr $tree slew_derate_from_library} d] && $d != 1} { error "slew_derate_from_library $d: only 1 is supported" }
        return $th
    }
    # the grid of the first timing table of a cell: {slews loads}
    proc grid {tree cell info} {
        foreach a [arcs $info] {
            set t [lib::arc $tree $cell [dict get $a to] [dict get $a from]]
            return [lrange [dict get $t cell_rise] 0 1]
        }
        error "$cell: no arcs"
    }
    # value at fractional index x (`e' = last) of an axis
    proc at {axis x} {
        set e [expr {[llength $axis] - 1}]
        set x [expr [string map [list e $e] $x]]
        set i [expr {int(floor($x))}]
        if {$i == $x} { return [lindex $axis $i] }
        return [expr {([lindex $axis $i] + [lindex $axis $i+1]) / 2.0}]
    }

    # --- decks and runs ---------------------------------------------------------------------------
    # A netlist to simulate: dict file, name (subckt), ports.  Ours: the extracted cell between taps.
    proc extnet {cell} {
        variable repo
        set p $repo/build/ext/$cell/$cell.pex.spice
        if {![file exists $p]} { error "$p missing (make ext)" }
        set f [open $p]; set t [read $f]; close $f
        if {[catch {subckt_ports $t ctx_$cell} ports]} { error "$p: no .subckt ctx_$cell" }
        return [dict create file $p name ctx_$cell ports $ports]
    }
    # the bench's own reading of a subcircuit's ports, as SPICE reads them: comment lines (`*') dropped,
    # a `+' line continuing the statement before it, keywords and the name without case, the ports
    # ending at the parameters (`params:' or name=value); an error if there is no such subcircuit
    proc subckt_ports {text name} {
        set st {}
        foreach l [split $text \n] {
            if {[string index $l 0] eq "*" || [string trim $l] eq ""} continue
            if {[string index $l 0] eq "+" && [llength $st]} { lset st end "[lindex $st end] [string range $l 1 end]"; continue }
            lappend st $l
        }
        foreach s $st {
            set w [regexp -all -inline {\S+} $s]
            if {![string equal -nocase [lindex $w 0] .subckt] || ![string equal -nocase [lindex $w 1] $name]} continue
            set p {}
            foreach x [lrange $w 2 end] { if {[string equal -nocase $x params:] || [string first = $x] >= 0} break; lappend p $x }
            return $p
        }
        error "no subcircuit $name"
    }
    # one copy k of the cell: its own supply p<k> (source Vp<k>) and ground g<k> (source Vg<k>, 0 V, so
    # the charge returned to ground is seen); pins on nodes n<k>_<pin>; `tie' pins (side inputs) at a
    # rail of the copy, as a driving cell's on transistor would hold them
    # A driver's copy (net has key term: the receiver's netlist) gets its line terminated by a receiver
    # on supplies of its own (tp<k>, not counted); a line pin in `tie' is held at the level it names
    # (a receiver's: Vm -/+ S/2, in volts, the key lvl of net).
    proc copy {net k vdd tie} {
        set nodes {}; set more {}
        foreach p [dict get $net ports] {
            if {$p eq "VDD"} { lappend nodes p$k } elseif {$p eq "VSS"} { lappend nodes g$k } elseif {[dict exists $tie $p]} {
                if {[dict exists $net lvl] && $p eq [dict get $net line]} {
                    lappend nodes [node $k $p]
                    lappend more "Vl$k [node $k $p] 0 [lindex [dict get $net lvl] [dict get $tie $p]]"
                } else { lappend nodes [expr {[dict get $tie $p] ? "p$k" : "g$k"}] }
            } else { lappend nodes [node $k $p] }
        }
        if {[dict exists $net term]} {
            set rx [dict get $net term]
            set tn [lmap p [dict get $rx ports] {switch -- $p {VDD {string cat tp$k} VSS {string cat 0} A {node $k [dict get $net line]} default {string cat t${k}_$p}}}]
            lappend more "XT$k [join $tn] [dict get $rx name]" "Vtp$k tp$k 0 $vdd"
        }
        # the driver this one works beside: on the same line, its input a copy (a VCVS: no load) of
        # this one's, its own supply (not counted)
        if {[dict exists $net with]} {
            set w [dict get $net with]
            set in [lindex [lmap p [dict get $net ports] {expr {$p in [list VDD VSS [dict get $net line]] ? [continue] : $p}}] 0]
            set inode [expr {[dict exists $tie $in] ? ([dict get $tie $in] ? "p$k" : "g$k") : [node $k $in]}]
            set wn [lmap p [dict get $w ports] {switch -- $p {VDD {string cat wp$k} VSS {string cat 0} A {string cat w${k}_a} default {node $k [dict get $net line]}}}]
            lappend more "XW$k [join $wn] [dict get $w name]" "Vwp$k wp$k 0 $vdd" "Ew$k w${k}_a 0 $inode 0 1"
        }
        return [concat [list "X$k [join $nodes] [dict get $net name]" "Vp$k p$k 0 $vdd" "Vg$k g$k 0 0"] $more]
    }
    proc node {k pin} { return n${k}_[string tolower $pin] }
    proc deck {net corner what body control} {
        lassign [dict get $kit::corners $corner] model vdd temp
        set inc [list ".include [dict get $net file]"]
        if {[dict exists $net term]} { lappend inc ".include [dict get $net term file]" }
        if {[dict exists $net with]} { lappend inc ".include [dict get $net with file]" }
        return [join [list "* vireo-link Liberty bench: [dict get $net name] at $corner, $what" \
            ".lib [kit::path mosmodels] $model" {*}$inc ".temp $temp" ".options seed=1" "" \
            {*}$body "" ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "set numdgt=10" \
            {*}$control "quit" ".endc" ".end"] \n]
    }
    # a run folder of its own: the deck, the kit's .spiceinit, ngspice's log; ngspice runs to its end
    proc run {dir text} {
        file delete -force $dir; file mkdir $dir
        file copy [kit::path spiceinit] $dir/.spiceinit
        set f [open $dir/deck.sp w]; puts $f $text; close $f
        if {[catch {exec sh -c {cd "$1" && exec env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b deck.sp > log 2>&1} sh $dir} err]} {
            error "ngspice failed in $dir: $err"
        }
        set f [open $dir/log]; set log [read $f]; close $f
        if {[regexp -nocase -line {^.*(error|singular|timestep too small|not found).*$} $log line]} { error "ngspice in $dir: $line" }
    }
    # columns of a wrdata file (one scale column first): list of lists
    proc readdata {file} {
        set f [open $file]; set head [gets $f]; set data [read $f]; close $f
        set vars {}
        for {set i 0} {$i < [llength $head]} {incr i} { lappend vars c$i; set c$i {} }
        foreach $vars $data { foreach v $vars { lappend C$v [set $v] } }
        return [lmap v $vars {set C$v}]
    }
    proc ps {t} { return [format %.6g [expr {$t * 1e3}]]p }   ;# ns -> spice ps text

    # --- waveform figures -------------------------------------------------------------------------
    # first crossing of level v by y in direction dir (+1 up, -1 down) after index i0: {time index}
    proc cross {t y v dir i0} {
        set i0 [expr {max($i0, 1)}]
        set i $i0
        set yp [expr {([lindex $y $i0-1] - $v) * $dir}]; set tp [lindex $t $i0-1]
        foreach tk [lrange $t $i0 end] yk [lrange $y $i0 end] {
            set b [expr {($yk - $v) * $dir}]
            if {$yp < 0 && $b >= 0} { return [list [expr {$tp + ($tk - $tp) * $yp / ($yp - $b)}] $i] }
            set yp $b; set tp $tk; incr i
        }
        error "no crossing of $v"
    }
    # last crossing of v in direction dir at or before index i1
    proc crossback {t y v dir i1} {
        for {set i $i1} {$i >= 1} {incr i -1} {
            set a [expr {([lindex $y $i-1] - $v) * $dir}]; set b [expr {([lindex $y $i] - $v) * $dir}]
            if {$a < 0 && $b >= 0} {
                set ta [lindex $t $i-1]; set tb [lindex $t $i]
                return [expr {$ta + ($tb - $ta) * $a / ($a - $b)}]
            }
        }
        error "no crossing of $v"
    }
    proc index {t x} {   ;# first index with t >= x
        set lo 0; set hi [expr {[llength $t] - 1}]
        while {$lo < $hi} { set m [expr {($lo + $hi) / 2}]; if {[lindex $t $m] < $x} { set lo [expr {$m + 1}] } else { set hi $m } }
        return $lo
    }
    proc value {t y x} {
        set i [index $t $x]
        if {$i == 0} { return [lindex $y 0] }
        set ta [lindex $t $i-1]; set tb [lindex $t $i]
        return [expr {[lindex $y $i-1] + ([lindex $y $i] - [lindex $y $i-1]) * ($x - $ta) / ($tb - $ta)}]
    }
    # integral of y over [a, b] (trapezoids on the samples, the ends interpolated)
    proc integ {t y a b} {
        set i [index $t $a]; set j [index $t $b]
        set s 0.0
        set tp $a; set yp [value $t $y $a]
        foreach tk [lrange $t $i $j-1] yk [lrange $y $i $j-1] {
            if {$tk <= $a} continue
            set s [expr {$s + ($tk - $tp) * ($yk + $yp)}]
            set tp $tk; set yp $yk
        }
        set yb [value $t $y $b]
        return [expr {($s + ($b - $tp) * ($yb + $yp)) / 2.0}]
    }

    # --- the measurement --------------------------------------------------------------------------
    # the timing points a cell is measured at: a line driver's (cells/<c>/<c>.cms.tcl: role driver)
    # driver_points, every other cell's all of `points' (the receiver's too: at about 1 s a point,
    # its 12 cost 10-12 s a corner)
    proc cellpoints {cell} {
        variable points; variable driver_points
        set cm [cmsinfo $cell]
        return [expr {[llength $cm] && [dict get $cm role] eq "driver" ? $driver_points : $points}]
    }
    # options: -step PS (every deck, timing and capacitance, at that step: no rule), -points LIST (these
    # timing points; {} none), -caps all|none|LIST (the pin-capacitance decks: all, none, or those of
    # these slew indices; a line pin's one deck unless none)
    proc options {cell opts} {
        if {[llength $opts] % 2} { error "options `$opts': expected ?-step PS? ?-points LIST? ?-caps all|none|LIST?" }
        set o [dict create step "" points [cellpoints $cell] caps all]
        foreach {k v} $opts {
            switch -- $k {
                -step {
                    if {![string is double -strict $v] || $v <= 0} { error "-step `$v': a positive number of ps expected" }
                    dict set o step $v
                }
                -points {
                    foreach pt $v { if {[llength $pt] != 2} { error "-points: `$pt' is not {slew load}" } }
                    dict set o points $v
                }
                -caps {
                    if {$v ni {all none}} { foreach i $v { if {![string is integer -strict $i] || $i < 0} { error "-caps: `$i' is not a slew index" } } }
                    dict set o caps $v
                }
                default { error "option `$k': expected -step, -points or -caps" }
            }
        }
        return $o
    }
    proc measure {cell corner dir args} {
        variable repo
        set opt [options $cell $args]
        lassign [dict get $kit::corners $corner] model vdd temp
        file mkdir $dir
        set dir [file normalize $dir]
        set tree [lib::read $repo/lib/vireo_link_$corner.lib]
        set info [cellinfo $tree $cell]
        set th [thresholds $tree]
        set arcs [arcs $info]
        lassign [grid $tree $cell $info] S L
        set net [extnet $cell]
        set M [dict create cell $cell corner $corner vdd $vdd info $info grid [list $S $L]]
        set cm [cmsinfo $cell]
        if {[llength $cm]} {
            set rx [extnet [dict get $cm rx]]
            set vm [vm $rx $corner $dir/vm]
            set s [dict get $cm S]
            dict set net line [dict get $cm line]
            if {[dict get $cm with] ne ""} { dict set net with [extnet [dict get $cm with]] }
            if {[dict get $cm role] eq "driver"} { dict set net term $rx } else {
                dict set net lvl [list [expr {$vm - $s / 2.0}] [expr {$vm + $s / 2.0}]]
            }
            dict set M cms [dict merge $cm [list vm $vm]]
        }
        set dc [dcstates $net $corner $dir/dc $info]
        dict set M dc $dc
        # timing and energy: per arc and point a deck of its own
        set R {}
        foreach a $arcs {
            foreach pt [dict get $opt points] {
                lassign $pt xs xl
                set c [dict create arc $a slew [at $S $xs] load [at $L $xl] point $pt]
                if {[dict exists $M cms]} { dict set c cms [dict get $M cms] }
                set tag [dict get $a from]-[dict get $a to]_[string map {. p - m} [join $pt _]]
                lappend R [dict merge $c [timing $net $corner $dir/tran_$tag $c $th $vdd $dc [dict get $opt step]]]
            }
        }
        dict set M timing $R
        # pin capacitance of every input, with the side inputs and load of its first arc; the step of
        # each deck in capsteps (pin -> slew index -> ps; a line pin's: line -> ps)
        set caps {}; set steps {}
        set sel [dict get $opt caps]
        foreach p [expr {$sel eq "none" ? {} : [dict get $info inputs]}] {
            if {[dict exists $net lvl] && $p eq [dict get $net line]} {
                lassign [linecap $net $corner $dir/cap_$p [dict get $M cms vm] [dict get $opt step]] c st
                dict set caps $p [dict create line $c]
                dict set steps $p line $st
                continue
            }
            set side {}; set o [lindex [dict get $info outputs] 0]
            foreach a $arcs { if {[dict get $a from] eq $p} { set side [dict get $a side]; set o [dict get $a to]; break } }
            if {![llength $side]} { foreach q [dict get $info inputs] { if {$q ne $p} { dict set side $q 0 } } }
            set is [expr {$sel eq "all" ? [lsearch -all $S *] : $sel}]
            lassign [pincaps $net $corner $dir $p $side $o $S $L $th $is [dict get $opt step]] c st
            dict set caps $p $c
            dict set steps $p $st
        }
        dict set M caps $caps
        dict set M capsteps $steps
        return $M
    }
    # DC operating point at every input state: dict statename -> {state out {OUT volts} istat A igstat A},
    # the static currents VDD delivers and VSS takes back
    proc dcstates {net corner dir info} {
        lassign [dict get $kit::corners $corner] model vdd
        set st [states [dict get $info inputs]]
        set body {}; set vecs {}
        foreach s $st k [lsearch -all $st *] {
            lappend body {*}[copy $net $k $vdd $s]
            foreach o [dict get $info outputs] { lappend vecs v([node $k $o]) }
            lappend vecs i(vp$k) i(vg$k)
        }
        run $dir [deck $net $corner "DC operating point per input state" $body [list op "wrdata dc.txt $vecs"]]
        set cols [lrange [readdata $dir/dc.txt] 1 end]
        set dc {}
        foreach s $st {
            set out {}
            foreach o [dict get $info outputs] { set cols [lassign $cols v]; dict set out $o [lindex $v 0] }
            set cols [lassign $cols i ig]
            # ngspice's source current flows into its + terminal: VDD delivers -i
            dict set dc [statename $s] [dict create state $s out $out istat [expr {-[lindex $i 0]}] igstat [lindex $ig 0]]
        }
        return $dc
    }
    # Vm: the receiver alone, its line left to itself (DC)
    proc vm {rx corner dir} {
        lassign [dict get $kit::corners $corner] model vdd
        run $dir [deck $rx $corner "Vm, the line left to itself" [copy $rx 0 $vdd {}] [list op "wrdata vm.txt v([node 0 A])"]]
        return [lindex [lindex [readdata $dir/vm.txt] 1] 0]
    }
    # A line input's capacitance: a sine about Vm (a source in series with Vm); the current delivered,
    # i = g v + C dv/dt, against cos over whole periods: the integral is C a w (N T) / 2.
    # Step: `force' if given, else step_max.  Returns {pF step}.
    proc linecap {net corner dir vm {force ""}} {
        variable sine; variable step_max
        set step [expr {$force ne "" ? $force : $step_max}]
        lassign [dict get $kit::corners $corner] model vdd
        set a [dict get $sine amp]; set n [dict get $sine cycles]
        set f [expr {$link::rate * 1e9 / 2.0}]
        set T [expr {1.0 / $f}]
        set pin [dict get $net line]
        set net2 [dict remove $net lvl]
        set body [copy $net2 0 $vdd {}]
        lappend body "Vs [node 0 $pin] 0 DC $vm SIN($vm $a $f)"
        set tend [expr {($n + 1) * $T}]
        run $dir [deck $net $corner "line pin $pin capacitance" $body [list "tran ${step}p [format %.6g [expr {$tend * 1e12}]]p 0 ${step}p" "wrdata s.txt i(vs)"]]
        lassign [readdata $dir/s.txt] tt ii
        set w [expr {2 * acos(-1) * $f}]
        set y [lmap x $tt i $ii {expr {-$i * cos($w * $x)}}]   ;# delivered into the pin: -i
        set q [integ $tt $y $T $tend]
        return [list [expr {2.0 * $q / ($a * $w * $n * $T) * 1e12}] $step]
    }
    # Pin capacitance, the kit's definition: per input edge, the charge delivered into the pin from the
    # start of its edge to its 50 % crossing, over VDD/2, at every grid point (slews S, loads L on output
    # o).  Each edge is a copy of its own that starts from its DC state; one deck per slew, for the slew
    # indices in `is', at step `force' if given, else the rule (cap_ramp_steps above).
    # Returns {pc steps}: pc dict rise|fall -> {i j} -> pF, steps dict i -> ps.
    proc pincaps {net corner dir p side o S L th is {force ""}} {
        variable step_max; variable cap_ramp_steps
        lassign [dict get $kit::corners $corner] model vdd
        set pc {}; set steps {}
        set t1 0.05
        foreach i $is {
            set s [lindex $S $i]
            if {$s eq ""} { error "pin $p: no slew index $i" }
            set body {}; set ctl {}; set k 0; set ids {}; set tend 0
            set ramp [expr {1e3 * $s / max([dict get $th hirise] - [dict get $th lorise], [dict get $th hifall] - [dict get $th lofall])}]
            set step [expr {$force ne "" ? $force : [format %.3g [expr {min($step_max, $ramp / $cap_ramp_steps)}]]}]
            dict set steps $i $step
            foreach l $L j [lsearch -all $L *] {
                foreach e {rise fall} {
                    set r [expr {$s / ([dict get $th hi$e] - [dict get $th lo$e])}]
                    lassign [expr {$e eq "rise" ? [list 0 $vdd] : [list $vdd 0]}] v0 v1
                    lappend body {*}[copy $net $k $vdd $side] \
                        "Vi$k [node $k $p] 0 PWL(0 $v0 [ps $t1] $v0 [ps [expr {$t1 + $r}]] $v1)" \
                        "Cl$k [node $k $o] 0 ${l}p"
                    lappend ctl "wrdata c$k.txt v([node $k $p]) i(vi$k)"
                    lappend ids [list $k $e $j]
                    set tend [expr {max($tend, $t1 + $r / 2.0)}]
                    incr k
                }
            }
            set d $dir/cap_${p}_s$i
            run $d [deck $net $corner "pin $p capacitance at slew $s" $body [list "tran ${step}p [ps [expr {$tend + 0.01}]] 0 ${step}p" {*}$ctl]]
            set t1s [expr {$t1 * 1e-9}]
            foreach id $ids {
                lassign $id k e j
                lassign [readdata $d/c$k.txt] t v ii
                lassign [cross $t $v [expr {$vdd / 2.0}] [expr {$e eq "rise" ? 1 : -1}] [index $t $t1s]] t50
                set q [expr {-[integ $t $ii $t1s $t50]}]           ;# delivered into the pin
                dict set pc $e [list $i $j] [expr {abs($q) / ($vdd / 2.0) * 1e12}]
            }
        }
        return [list $pc $steps]
    }
    # One timing point c (arc, slew, load) in its own deck, folder dir: the input rises at t1 and falls
    # at t2 = t1 + w.  The window w: the ramp plus 30 ns/pF of load (some 10 output time constants of
    # drive 1) plus 0.2 ns, doubled while the output has not settled by a window's end.  The step (ps):
    # `force' if given, else the rule (step_max, edge_steps above), rerun at a finer step at the same
    # window while the edge measured asks for one.
    # Returns {res {rise {..} fall {..}} cycle E window w step ps steps {ps ..} edge ps}: per input edge
    # the output edge, delay, transition (ns), charges (C), internal energy (pJ); the step of the
    # result, every step run (in order), and the fastest output edge measured at that step.
    proc timing {net corner dir c th vdd dc {force ""}} {
        variable tries; variable step_max; variable edge_steps; variable step_slack; variable step_tries
        set rr [expr {[dict get $c slew] / ([dict get $th hirise] - [dict get $th lorise])}]
        set rf [expr {[dict get $c slew] / ([dict get $th hifall] - [dict get $th lofall])}]
        # a terminated line's tail: 1-2 ns per pF of time constant (tt, ss), settled in some 8
        set w [expr {max($rr, $rf) + ([dict exists $net term] ? 16.0 : 30.0) * [dict get $c load] + 0.2}]
        set step [expr {$force ne "" ? $force : $step_max}]
        set steps {}; set wtry 1; set stry 1
        while 1 {
            set r [timing1 $net $corner $dir $c $th $vdd $dc $rr $rf $w $step]
            lappend steps $step
            if {$r eq "unsettled"} {
                if {[incr wtry] > $tries} { error "$corner $dir: output not settled in a $w ns window" }
                set w [expr {2 * $w}]
                continue
            }
            set edge [expr {1e3 * min([dict get $r res rise trans], [dict get $r res fall trans])}]
            set need [expr {$edge / $edge_steps}]
            if {$force eq "" && $step > (1 + $step_slack) * $need} {
                if {[incr stry] > $step_tries} { error "$corner $dir: step $step ps still above its edge's $need ps after $step_tries runs" }
                set step [format %.3g $need]
                continue
            }
            return [dict merge $r [list window $w step $step steps $steps edge $edge]]
        }
    }
    proc timing1 {net corner dir c th vdd dc rr rf w step} {
        variable settle; variable settle_line
        set a [dict get $c arc]
        set t1 0.05
        set t2 [expr {$t1 + $w}]
        set tend [expr {$t2 + $w}]
        set in [node 0 [dict get $a from]]; set out [node 0 [dict get $a to]]
        set body [copy $net 0 $vdd [dict get $a side]]
        # a line input swings between its two levels (Vm -/+ S/2), its delay point Vm; a line output's
        # delay point is Vm, its slew points Vm -/+ 0.3 S, and it settles to its DC level of that state
        set lin [expr {[dict exists $net lvl] && [dict get $a from] eq [dict get $net line]}]
        set lout [expr {[dict exists $net term] && [dict get $a to] eq [dict get $net line]}]
        lassign [expr {$lin ? [dict get $net lvl] : [list 0 $vdd]}] v0 v1
        set vm [expr {($v0 + $v1) / 2.0}]
        lappend body "Vi0 $in 0 PWL(0 $v0 [ps $t1] $v0 [ps [expr {$t1 + $rr}]] $v1 [ps $t2] $v1 [ps [expr {$t2 + $rf}]] $v0)" \
            "Cl0 $out 0 [dict get $c load]p"
        run $dir [deck $net $corner "timing and energy, [dict get $a from] -> [dict get $a to] at slew [dict get $c slew] load [dict get $c load]" \
            $body [list "tran ${step}p [ps $tend] 0 ${step}p" "wrdata t.txt v($in) v($out) i(vp0) i(vg0)"]]
        lassign [readdata $dir/t.txt] t vi vo ip ig
        if {$lout} { set vmo [dict get $c cms vm]; set s [dict get $c cms S] }
        set r [dict create]
        foreach ie {rise fall} ta [list $t1 $t2] tb [list $t2 $tend] {
            set ta [expr {$ta * 1e-9}]; set tb [expr {$tb * 1e-9}]
            set vs [value $t $vo $ta]; set ve [value $t $vo $tb]
            # the static currents of the state the edge ends in
            set fin [dict merge [dict get $a side] [list [dict get $a from] [expr {$ie eq "rise"}]]]
            set istat ""; set igstat ""; set vdc ""
            dict for {n d} $dc {
                if {[dict get $d state] eq [dict merge [dict get $d state] $fin]} {
                    set istat [dict get $d istat]; set igstat [dict get $d igstat]; set vdc [dict get $d out [dict get $a to]]
                }
            }
            if {$lout} {
                if {abs($ve - $vdc) > $settle_line * abs($ve - $vs)} { return unsettled }
                if {abs($ve - $vs) < $s / 2} { error "$corner $dir: no line edge on input $ie" }
            } else {
                set rail [expr {$ve > $vdd / 2 ? $vdd : 0.0}]
                if {abs($ve - $rail) > $settle * $vdd} { return unsettled }
                if {abs($ve - $vs) < $vdd / 2} { error "$corner $dir: no output edge on input $ie" }
            }
            set oe [expr {$ve > $vs ? "rise" : "fall"}]
            set od [expr {$oe eq "rise" ? 1 : -1}]
            set i0 [index $t $ta]
            set vin [expr {$lin ? $vm : [dict get $th in$ie] * $vdd}]
            lassign [cross $t $vi $vin [expr {$ie eq "rise" ? 1 : -1}] $i0] tin
            if {$lout} {
                set vout $vmo
                set near [expr {$vmo - $od * 0.3 * $s}]; set far [expr {$vmo + $od * 0.3 * $s}]
            } else {
                set vout [expr {[dict get $th out$oe] * $vdd}]
                # 20-80 %: the first crossing of the far threshold, the last of the near one before it
                set near [expr {($oe eq "rise" ? [dict get $th lo$oe] : [dict get $th hi$oe]) * $vdd}]
                set far  [expr {($oe eq "rise" ? [dict get $th hi$oe] : [dict get $th lo$oe]) * $vdd}]
            }
            lassign [cross $t $vo $vout $od $i0] tout
            lassign [cross $t $vo $far $od $i0] tfar ifar
            set tnear [crossback $t $vo $near $od $ifar]
            set qp [expr {-[integ $t $ip $ta $tb]}]   ;# delivered by VDD
            set qg [integ $t $ig $ta $tb]             ;# taken back by VSS
            set win [expr {$tb - $ta}]
            set cl [expr {[dict get $c load] * 1e-12}]
            # internal energy (pJ): the mean of the charge VDD delivers and VSS takes back, each less its
            # static current over the window, times VDD, less half the load's C*V*dV
            set en [expr {($vdd * (($qp - $istat * $win) + ($qg - $igstat * $win)) / 2.0 - 0.5 * $cl * $vdd * abs($ve - $vs)) * 1e12}]
            dict set r $ie [dict create out $oe delay [expr {($tout - $tin) * 1e9}] trans [expr {($tfar - $tnear) * 1e9}] \
                energy $en qp $qp qg $qg esup [expr {$vdd * $qp * 1e12}] leak [expr {$vdd * $istat * $win * 1e12}] \
                static [expr {$vdd * ($istat + $igstat) / 2.0 * $win * 1e12}]]
        }
        # per cycle: the supply's energy less the load's C*V^2 and leakage (a CMOS cell: what VDD
        # delivers in a cycle ends in VSS; not so for a line, whose current leaves through the far cell)
        if {$lout || $lin} { return [dict create res $r cycle ""] }
        set cyc [expr {[dict get $r rise esup] + [dict get $r fall esup] - [dict get $c load] * $vdd * $vdd \
            - [dict get $r rise leak] - [dict get $r fall leak]}]
        return [dict create res $r cycle $cyc]
    }

    # --- the check --------------------------------------------------------------------------------
    proc tol {spec v} { lassign $spec rel abs; return [expr {max($rel * abs($v), $abs)}] }
    # one comparison: a line in `lines', a failure string back when outside the tolerance
    proc cmp {key tab sim tol} {
        variable lines; variable compared
        incr compared
        set ok [expr {abs($tab - $sim) <= $tol}]
        set rel [expr {$sim != 0 ? 100.0 * ($tab - $sim) / abs($sim) : 0}]
        set txt [format "%s: table %.6g sim %.6g (%+.1f %%, tolerance %.3g)" $key $tab $sim $rel $tol]
        lappend lines "[expr {$ok ? {ok  } : {FAIL}}] $txt"
        return [expr {$ok ? {} : [list $txt]}]
    }
    proc same {key tab sim} {
        variable lines; variable compared
        incr compared
        set txt "$key: table $tab sim $sim"
        lappend lines "[expr {$tab eq $sim ? {ok  } : {FAIL}}] $txt"
        return [expr {$tab eq $sim ? {} : [list $txt]}]
    }
    # a pair the bench must tell apart (rise/fall, min/max): |a-b| > discern * tolerance somewhere
    proc discern {key pairs} {
        variable discern; variable lines
        set best 0; set need 0
        foreach {a b t} $pairs {
            set r [expr {abs($a - $b) / $t}]
            if {$r > $best} { set best $r }
        }
        lappend lines [format "%s %s: best separation %.1f tolerances (needs > %.1f)" [expr {$best > $discern ? {ok  } : {FAIL}}] $key $best $discern]
        if {$best > $discern} { return {} }
        return [list [format "%s: the bench cannot tell them apart (best separation %.2f tolerances)" $key $best]]
    }
    # the table value of a Liberty table at slew s, load l, and whether (s, l) is on its grid
    proc ongrid {tab s l} {
        lassign $tab I1 I2
        set a 0; set b 0
        foreach x $I1 { if {abs($x - $s) < 1e-9} { set a 1 } }
        foreach x $I2 { if {abs($x - $l) < 1e-9} { set b 1 } }
        return [expr {$a && $b}]
    }
    # internal_power tables of pin `to' related to `from': dict rise_power/fall_power -> table
    proc power {tree cell to from} {
        foreach g [lib::groups [lib::pin $tree $cell $to] internal_power] {
            set ch [lindex $g 3]
            if {[lib::attr $ch related_pin] ne $from} continue
            set r {}
            foreach n $ch {
                if {[lindex $n 0] ne "g"} continue
                set tab [lindex $n 3]
                dict set r [lindex $n 1] [list [lib::nums [lib::attr $tab index_1]] [lib::nums [lib::attr $tab index_2]] \
                    [lmap row [lib::attr $tab values] {lib::nums $row}]]
            }
            return $r
        }
        error "no internal_power $from -> $to"
    }
    proc check {libfile cell corner M} {
        variable lines {}; variable compared 0
        variable tol_time_on; variable tol_time_off; variable tol_energy_on; variable tol_energy_off
        variable tol_cap; variable tol_leak; variable level; variable static_floor
        set F {}
        set vdd [dict get $M vdd]
        if {[catch {lib::read $libfile} tree]} { return [list "$cell - file: cannot read $libfile: $tree"] }
        if {[catch {lib::cell $tree $cell}]} { return [list "$cell - cell: missing from $libfile"] }
        set info [dict get $M info]

        # function: the output level at every input state's DC operating point; a line is at 1 more
        # than S/2 above Vm, at 0 more than S/2 below
        set cm [expr {[dict exists $M cms] ? [dict get $M cms] : {}}]
        dict for {sn d} [dict get $M dc] {
            foreach o [dict get $info outputs] {
                set v [dict get $d out $o]
                if {[llength $cm] && [dict get $cm role] eq "driver" && $o eq [dict get $cm line]} {
                    set x [expr {$v - [dict get $cm vm]}]; set h [expr {[dict get $cm S] / 2.0}]
                    set sim [expr {$x > $h ? 1 : ($x < -$h ? 0 : "X")}]
                } else {
                    set sim [expr {$v > (1 - $level) * $vdd ? 1 : ($v < $level * $vdd ? 0 : "X")}]
                }
                if {[catch {fval [lib::attr [lib::pin $tree $cell $o] function] [dict get $d state]} tab]} { set tab "unreadable ($tab)" }
                lappend F {*}[same "$cell $o function when $sn" $tab $sim]
            }
        }
        # leakage: per state, and the cell's mean over the states (pW)
        set sum 0; set n 0; set lk {}
        dict for {sn d} [dict get $M dc] {
            set p [expr {$vdd * [dict get $d istat] * 1e12}]
            dict set lk $sn $p
            set sum [expr {$sum + $p}]; incr n
        }
        set groups [lib::groups [lib::cell $tree $cell] leakage_power]
        if {![llength $groups] && $n > 1} { lappend F "$cell cell leakage_power: no per-state leakage in the Liberty" }
        foreach g $groups {
            set ch [lindex $g 3]
            if {[catch {lib::attr $ch when} w]} { lappend F "$cell cell leakage_power: a group without `when'"; continue }
            # the states the condition covers (their mean)
            set s 0; set m 0
            dict for {sn d} [dict get $M dc] {
                if {![catch {fval $w [dict get $d state]} x] && $x} { set s [expr {$s + [dict get $lk $sn]}]; incr m }
            }
            if {!$m} { lappend F "$cell cell leakage_power when $w: covers no input state"; continue }
            set sim [expr {$s / $m}]
            lappend F {*}[cmp "$cell cell leakage_power when $w" [lib::attr $ch value] $sim [expr {$tol_leak * $sim}]]
        }
        set mean [expr {$sum / $n}]
        if {[catch {lib::attr [lib::cell $tree $cell] cell_leakage_power} v]} { lappend F "$cell cell cell_leakage_power: missing" } else {
            lappend F {*}[cmp "$cell cell cell_leakage_power" $v $mean [expr {$tol_leak * $mean}]]
        }
        # per-state values must be told apart for a swap to show
        set pairs {}
        set sv [dict values $lk]
        foreach a $sv { foreach b $sv { if {$a != $b} { lappend pairs $a $b [expr {$tol_leak * max($a, $b)}] } } }
        if {[llength $pairs]} { lappend F {*}[discern "$cell cell discern leakage_power states" $pairs] }

        # timing arcs
        set byarc {}
        foreach c [dict get $M timing] {
            set a [dict get $c arc]
            dict lappend byarc "[dict get $a from]->[dict get $a to]" $c
        }
        dict for {an cs} $byarc {
            set from [dict get [lindex $cs 0] arc from]; set to [dict get [lindex $cs 0] arc to]
            if {[catch {lib::arc $tree $cell $to $from} A]} { lappend F "$cell $an timing: missing ($A)"; continue }
            # sense: input rising makes the output rise (positive) or fall (negative)
            set outs [lsort -unique [lmap c $cs {dict get $c res rise out}]]
            set sim [expr {$outs eq "rise" ? "positive_unate" : ($outs eq "fall" ? "negative_unate" : "non_unate")}]
            lappend F {*}[same "$cell $an timing_sense" [dict get $A sense] $sim]
            if {[catch {power $tree $cell $to $from} P]} { lappend F "$cell $an internal_power: missing ($P)"; set P {} }
            set disc {}
            foreach c $cs {
                set s [dict get $c slew]; set l [dict get $c load]
                set where [format "at slew %.6g load %.6g" $s $l]
                set fig {}
                foreach ie {rise fall} {
                    set x [dict get $c res $ie]; set oe [dict get $x out]
                    foreach {t q tt} [list cell_$oe delay time ${oe}_transition trans time ${oe}_power energy energy] {
                        dict set fig $t [dict get $x $q]
                        if {![dict exists $A $t] && ![dict exists $P $t]} {
                            if {"$cell $an $t: no table" ni $F} { lappend F "$cell $an $t: no table" }
                            continue
                        }
                        set tab [expr {[dict exists $A $t] ? [dict get $A $t] : [dict get $P $t]}]
                        set spec [set tol_${tt}_[expr {[ongrid $tab $s $l] ? "on" : "off"}]]
                        if {$tt eq "energy" && [llength $cm]} { lset spec 1 [expr {max([lindex $spec 1], $static_floor * [dict get $x static])}] }
                        set sim [dict get $x $q]
                        set tl [tol $spec $sim]
                        dict set fig $t.tol $tl
                        lappend F {*}[cmp "$cell $an $t $where" [lib::interp $tab $s $l] $sim $tl]
                    }
                }
                # rise + fall energy against the supply's energy per cycle less C*V^2 and leakage (a CMOS
                # cell's: a line's current leaves through the far cell, so its supply's cycle is not that)
                if {[dict exists $P rise_power] && [dict exists $P fall_power] && [dict get $c cycle] ne ""} {
                    set tab [expr {[lib::interp [dict get $P rise_power] $s $l] + [lib::interp [dict get $P fall_power] $s $l]}]
                    set spec [set tol_energy_[expr {[ongrid [dict get $P rise_power] $s $l] ? "on" : "off"}]]
                    lappend F {*}[cmp "$cell $an rise_power+fall_power $where" $tab [dict get $c cycle] [tol $spec [dict get $c cycle]]]
                }
                foreach {a b} {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
                    if {[dict exists $fig $a] && [dict exists $fig $b]} {
                        dict lappend disc $a/$b [dict get $fig $a] [dict get $fig $b] [expr {max([dict get $fig $a.tol], [dict get $fig $b.tol])}]
                    }
                }
            }
            dict for {k pairs} $disc { lappend F {*}[discern "$cell $an discern $k" $pairs] }
            # the bench's own charge bookkeeping: its two edges add up to the supply energy per cycle
            foreach c $cs {
                if {[dict get $c cycle] eq ""} continue
                set e2 [expr {[dict get $c res rise energy] + [dict get $c res fall energy]}]
                set cy [dict get $c cycle]
                if {abs($e2 - $cy) > 0.01 * abs($cy) + 1e-5} {
                    lappend F [format "%s %s bench energy-bookkeeping at slew %.6g load %.6g: edges %.6g against cycle %.6g pJ" \
                        $cell $an [dict get $c slew] [dict get $c load] $e2 $cy]
                }
            }
        }
        # Liberty arcs the simulation does not have (an input the function does not depend on)
        foreach o [dict get $info outputs] {
            foreach t [lib::groups [lib::pin $tree $cell $o] timing] {
                set rp [lib::attr [lindex $t 3] related_pin]
                if {![dict exists $byarc "$rp->$o"]} { lappend F "$cell $rp->$o timing: in the Liberty, but $o does not depend on $rp" }
            }
        }

        # pin capacitance, kit definition: mean over the table per edge, its range, and the pin's mean
        dict for {p pc} [dict get $M caps] {
            set pin [lib::pin $tree $cell $p]
            if {[dict exists $pc line]} {
                # a line pin: one small-signal capacitance at Vm, rise and fall alike, no range
                set m [dict get $pc line]
                foreach a {capacitance rise_capacitance fall_capacitance} {
                    if {[catch {lib::attr $pin $a} tab]} { lappend F "$cell $p $a: missing" } else {
                        lappend F {*}[cmp "$cell $p $a" $tab $m [expr {$tol_cap * $m}]]
                    }
                }
                foreach a {rise_capacitance_range fall_capacitance_range} {
                    if {![catch {lib::attr $pin $a}]} { lappend F "$cell $p $a: a line pin's capacitance has no range" }
                }
                continue
            }
            set mean {}
            foreach e {rise fall} {
                set v [dict values [dict get $pc $e]]
                set m [expr {[tcl::mathop::+ {*}$v] / [llength $v]}]
                dict set mean $e $m
                set lo [tcl::mathfunc::min {*}$v]; set hi [tcl::mathfunc::max {*}$v]
                if {[catch {lib::attr $pin ${e}_capacitance} tab]} { lappend F "$cell $p ${e}_capacitance: missing" } else {
                    lappend F {*}[cmp "$cell $p ${e}_capacitance" $tab $m [expr {$tol_cap * $m}]]
                }
                if {[catch {lib::nums [lib::attr $pin ${e}_capacitance_range]} rg] || [llength $rg] != 2} {
                    lappend F "$cell $p ${e}_capacitance_range: missing"
                } else {
                    lappend F {*}[cmp "$cell $p ${e}_capacitance_range min" [lindex $rg 0] $lo [expr {$tol_cap * $lo}]]
                    lappend F {*}[cmp "$cell $p ${e}_capacitance_range max" [lindex $rg 1] $hi [expr {$tol_cap * $hi}]]
                }
                lappend F {*}[discern "$cell $p discern ${e}_capacitance_range min/max" [list $lo $hi [expr {$tol_cap * $hi}]]]
            }
            set m [expr {([dict get $mean rise] + [dict get $mean fall]) / 2.0}]
            if {[catch {lib::attr $pin capacitance} tab]} { lappend F "$cell $p capacitance: missing" } else {
                lappend F {*}[cmp "$cell $p capacitance" $tab $m [expr {$tol_cap * $m}]]
            }
        }
        return $F
    }
    # the key of a failure string, and its entry (third word)
    proc key {f} { return [string range $f 0 [expr {[string first ": " $f] - 1}]] }
    proc entry {f} { return [lindex [split [key $f]] 2] }
}

# As a script: measure one cell at one corner in folder DIR and write the measurement (a Tcl dict) to
# OUT, one job a cell and corner (the Makefile's build/bench/<corner>/<cell>.M); options as measure's.
#   tclsh tests/bench.tcl CELL CORNER DIR OUT ?-step PS? ?-points LIST? ?-caps all|none|LIST?
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set opts [lassign $argv cell corner dir out]
    if {$out eq ""} { puts stderr "usage: tclsh tests/bench.tcl CELL CORNER DIR OUT ?-step PS? ?-points LIST? ?-caps all|none|LIST?"; exit 2 }
    set M [bench::measure $cell $corner $dir {*}$opts]
    set f [open $out.part w]; puts $f $M; close $f
    file rename -force $out.part $out
}
