# The characterizer's measurements (scripts/characterize.tcl sources this): a deck's figures, the
# internal energy of an edge, one table point at once, a deck's first window and step and the next
# ones after a failed run.
namespace eval char {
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
}
