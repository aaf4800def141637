# The characterizer's schedule (scripts/characterize.tcl sources this): a cell's jobs at a corner
# and running them (scripts/jobs.tcl), a row's energy decks in one process and its time decks after
# in another.
namespace eval char {
    # jobs: dicts {key dir deck kind ...}; runs up to n ngspice processes at once (scripts/jobs.tcl: a
    # job is done when its process has ended); returns key -> result; runs counts the processes.
    # A slew row's time decks given here (a convergence run may give a row some loads alone) run as
    # one row deck (rowdeck: one process), once all the row's energy decks are done; its energy decks
    # too, but for each arc's first row.  A point that fails in a row deck (a failed measure, an error
    # line, a coarse step, an output not settled, or no marker of its own) is rerun alone with its
    # per-point deck and the retry rule.
    # A row deck's windows are fixed before its process starts: an energy point's first window is
    # scaled by the factor its load needed in a row of the same arc before (learned; a load not yet
    # seen: the nearest smaller one's), as a point alone would be by its predecessor's.  At the slow
    # corner the drivers' lines needed 2-4 times the first window on most of a row, and a point rerun
    # alone costs a process of its own; an energy deck costs some energy_steps steps whatever its
    # window.  So each arc's first row runs as before, one energy deck after another, loads ascending,
    # each from the window its predecessor needed (there is nothing to learn from before it: as a row
    # deck, vl_sdrv_1's first row at the slow corner reran 6 of its 8 points alone, 58 s against 47),
    # and the arc's other rows start when it is done.
    proc schedule {jobs n} {
        variable done {}
        variable runs 0
        variable rows {}
        variable learned {}
        variable left {}
        variable held {}
        variable seed {}
        variable points {}
        set first {}
        foreach j $jobs {
            if {[dict get $j kind] ne "energy"} { lappend first [queued $j]; continue }
            dict lappend rows [lrange [dict get $j key] 0 4] $j
        }
        # per arc its first row (the smallest slew index), the other rows held until it is done
        dict for {row js} $rows {
            dict set rows $row [byload $js]
            dict set left $row [llength $js]
            set arc [lrange $row 0 3]
            if {![dict exists $seed $arc] || [lindex $row 4] < [lindex [dict get $seed $arc] 4]} { dict set seed $arc $row }
        }
        set energy {}
        dict for {row js} $rows {
            if {$row eq [dict get $seed [lrange $row 0 3]]} {
                set j0 [lindex $js 0]
                lappend energy [queued [dict set j0 chain 1]]
                dict set rows $row [lrange $js 1 end]
            } else { dict lappend held [lrange $row 0 3] [list {} [dict create row $row kind energy]] }
        }
        jobs::run [concat $energy $first] $n char::finished char::prep
        return $done
    }
    # A queued job as it starts: a single deck (one) as it is, or a row deck (row kind) laid out now
    # with its points' parameters: an energy row's from the windows learned so far, a time row's from
    # its energy figures (timed: their step follows the row's fastest edge).
    proc prep {q} {
        if {[dict exists $q one]} { return [start [dict get $q one]] }
        variable rows; variable learned; variable done
        set row [dict get $q row]
        set kind [dict get $q kind]
        set js [dict get $rows $row]
        if {$kind eq "time"} {
            # the row's points, its first row's too (run one by one)
            variable points
            set js [byload [dict get $points $row]]
            set ens [lmap j $js {dict get $done [dict get $j key]}]
        }
        lassign [dict get [lindex $js 0] args] cell corner arc slew
        set P {}; set J {}
        foreach j $js {
            set k [lindex [dict get $j key] 5]
            set load [lindex [dict get $j args] 4]
            if {$kind eq "energy"} {
                set p [first $slew $load [dict get $j line] [factor [lrange $row 0 3] $k]]
            } else {
                set p [timed $slew [dict get $done [dict get $j key]] [fastest $ens]]
                set j [dict replace $j kind time dir [file dirname [dict get $j dir]]/time key [lreplace [dict get $j key] end end time]]
            }
            dict set j p $p
            lappend J $j
            lappend P [list $load {*}[lrange $p 0 1]]
        }
        set dir [file dirname [file dirname [dict get $j dir]]]/[join [lrange $row 2 3] -]-s[lindex $row 4]/$kind
        prepare $dir [rowdeck $cell $corner $arc $slew $kind $P]
        return [list [command $dir] [dict create rowrun $dir kind $kind row $row js $J]]
    }
    # jobs in order of their load index
    proc byload {js} { return [lsort -integer -command {apply {{a b} { expr {[lindex [dict get $a key] 5] - [lindex [dict get $b key] 5]} }}} $js] }
    # the factor an energy point's window is of its first window (its retries doubled it)
    proc wfactor {j} {
        lassign [dict get $j args] - - - slew load
        return [expr {[lindex [dict get $j p] 0] / [lindex [first $slew $load [dict get $j line]] 0]}]
    }
    # a single deck's queue entry (laid out as it starts: prep)
    proc queued {j} { return [list {} [dict create one $j]] }
    # a single deck's run folder is laid out now; ngspice runs from it
    proc start {j} {
        set dir [dict get $j dir]
        prepare $dir [dict get $j deck]
        return [list [command $dir] [dict create one $j]]
    }
    # A finished process: a row deck's points, each kept or rerun alone; a single deck's result kept,
    # or it is rerun (retry).
    proc finished {q code output secs} {
        variable done; variable runs
        incr runs
        set R {}
        if {[dict exists $q one]} {
            set j [dict get $q one]
            if {[dict get $j kind] eq "leak"} { dict set done [dict get $j key] [readlog [dict get $j dir] $code]; return {} }
            if {[catch {measured $j [readlog [dict get $j dir] $code]} r opt]} {
                return [list [queued [again $j $r $opt]]]
            }
            return [kept $j $r]
        }
        set dir [dict get $q rowrun]
        foreach j [dict get $q js] part [rowlog $dir $code [llength [dict get $q js]]] {
            # no part of its own: the process failed before its point ended; the point runs alone as it was
            if {![llength $part]} { lappend R [queued [redeck $j [dict get $j p]]]; continue }
            if {[catch {measured $j [parselog $dir [lindex $part 0]]} r opt]} {
                # an error the retry rule does not cover (an error line): the point alone, as it was in the row
                if {[catch {again $j $r $opt} j2]} { set j2 [redeck $j [dict get $j p]] } else { learn $j2 }
                lappend R [queued $j2]
                continue
            }
            lappend R {*}[kept $j $r]
        }
        return $R
    }
    # a point's figures from its measures (result), at the parameters it ran with
    proc measured {j m} {
        lassign [dict get $j args] cell corner arc slew load
        return [result $m $corner $load [dict get $j kind] {*}[lrange [dict get $j p] 0 1] [dict get $j line]]
    }
    # a failed point's job with the retry rule's next parameters and its per-point deck
    proc again {j msg opt} { return [redeck $j [retry [dict get $j dir] [dict get $j kind] [dict get $j p] $msg $opt]] }
    proc redeck {j p} {
        dict set j p $p
        dict set j deck [deck {*}[dict get $j args] [dict get $j kind] {*}[lrange $p 0 1]]
        return $j
    }
    # An energy point's window factor for its arc and load (the next rows' first windows): provisional
    # from a failed row deck's retry (the least it needs), final once kept.
    proc learn {j} {
        if {[dict get $j kind] ne "energy"} return
        variable learned
        dict set learned [lrange [dict get $j key] 0 3] [lindex [dict get $j key] 5] [wfactor $j]
    }
    # the first window's factor of an arc's load k: learned, or the nearest smaller load's, or 1
    proc factor {arc k} {
        variable learned
        set f 1
        if {[dict exists $learned $arc]} {
            foreach i [lsort -integer [dict keys [dict get $learned $arc]]] { if {$i <= $k} { set f [dict get $learned $arc $i] } }
        }
        return $f
    }
    # A point's figures kept.  In an arc's first row the next load starts, its first window scaled as
    # this one's was; once all a row's energy points are done its time row is queued, and after the
    # arc's first row its other rows.
    proc kept {j r} {
        variable done; variable left; variable rows; variable points
        dict set done [dict get $j key] $r
        if {[dict get $j kind] ne "energy"} { return {} }
        learn $j
        set row [lrange [dict get $j key] 0 4]
        dict lappend points $row $j
        set Q {}
        if {[dict exists $j chain] && [llength [dict get $rows $row]]} {
            set next [lindex [dict get $rows $row] 0]
            dict set rows $row [lrange [dict get $rows $row] 1 end]
            lassign [dict get $next args] - - - slew nl
            lappend Q [queued [redeck [dict set next chain 1] [first $slew $nl [dict get $next line] [wfactor $j]]]]
        }
        dict incr left $row -1
        if {[dict get $left $row]} { return $Q }
        lappend Q [list {} [dict create row $row kind time]]
        if {[dict exists $j chain]} {
            variable held
            set arc [lrange $row 0 3]
            if {[dict exists $held $arc]} { lappend Q {*}[dict get $held $arc]; dict unset held $arc }
        }
        return $Q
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
}
