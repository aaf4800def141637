# The characterizer's ngspice runner, its one error policy (scripts/characterize.tcl sources this):
# a run folder with the deck and the kit's .spiceinit, one thread; a run's log read for its measures,
# and a failure (a non-zero exit, a failed measure, an error line) raised, never taken as a value.
namespace eval char {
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
        return [parselog $dir $t]
    }
    # the rules of readlog on a log's text t (a whole run's, or one point's part of a row deck's)
    proc parselog {dir t} {
        # (ngspice 45 writes `.meas tran NAME ... failed!' after an `Error: measure NAME ...' line; a
        # measure command in a control section, the same line without the dot)
        if {[regexp -line {^\s*(\S+)\s*=?\s*failed} $t -> m] || [regexp -line {^\s*\.?meas\S*\s+\S+\s+(\S+)\s.*failed!\s*$} $t -> m]} {
            return -code error -errorcode {CHAR SHORT} "measure $m failed in $dir"
        }
        if {[regexp -nocase -line {^.*(error|singular|timestep too small).*$} $t line]} { error "ngspice in $dir: $line" }
        set r {}
        foreach {- n v} [regexp -all -line -inline {^\s*([A-Za-z_()0-9]+)\s*=\s*([-+0-9.eE]+)} $t] { dict set r [string tolower $n] $v }
        return $r
    }
    # A row deck's log (rowdeck) cut at its point markers: one part per point, the text since the
    # previous marker, or {} for a point whose marker is missing; every part {} when ngspice exited
    # non-zero (the process failed as a whole).
    proc rowlog {dir rc n} {
        set f [open $dir/log]; set t [read $f]; close $f
        set P [lrepeat $n {}]
        if {$rc != 0} { return $P }
        set at 0
        foreach {m k} [regexp -all -line -indices -inline {^@@point (\d+)\s*$} $t] {
            set k [string range $t {*}$k]
            if {$k < $n} { lset P $k [list [string range $t $at [lindex $m 0]-1]] }
            set at [expr {[lindex $m 1] + 1}]
        }
        return $P
    }
}
