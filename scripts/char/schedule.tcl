# The characterizer's schedule (scripts/characterize.tcl sources this): a cell's jobs at a corner
# and running them (scripts/jobs.tcl), a row's energy decks in order of load and its time decks after.
namespace eval char {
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
}
