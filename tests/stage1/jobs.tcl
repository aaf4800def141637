# needs: none
# The parallel runner (scripts/jobs.tcl), which the characterizer and the harness share: every job's
# exit status and output reach its caller whole, over many short jobs run 8 at a time (a status
# file read before it is written gave about one wrong status in 30 builds), and a retry the
# callback returns runs too.  Jobs that send their own output to a file still run side by side
# (closing a pipe the command let go of early would wait for it, one job at a time).
source $env(REPO)/tests/lib.tcl
source $repo/scripts/jobs.tcl
expr {srand(7)}
set J {}
for {set i 0} {$i < 400} {incr i} {
    set k [expr {int(rand() * 4)}]
    lappend J [list [list sh -c "echo out$i; echo err$i >&2; exit $k"] [list $i $k 0]]
}
set bad 0; set seen 0; set retried 0
proc done {d code out secs} {
    global bad seen retried
    lassign $d i k again
    incr seen
    if {$code != $k || [lsort [split [string trim $out] \n]] ne [list err$i out$i]} {
        incr bad; puts "job $i: status $code (want $k), output [list $out]"
    }
    if {$again} { incr retried }
    # every 50th job asks for one rerun of itself
    if {$i % 50 == 0 && !$again} { return [list [list [list sh -c "echo out$i; echo err$i >&2; exit $k"] [list $i $k 1]]] }
    return {}
}
jobs::run $J 8 done
puts "$seen jobs ended, $retried reruns, $bad wrong"
check {$bad == 0} "$bad jobs reported a wrong status or output"
check {$seen == 408 && $retried == 8} "expected 408 jobs to end (8 reruns), saw $seen ($retried)"

# two at a time: one job of 2 s beside four of 0.4 s, each sending its output to a file with `exec'
# (the shell lets go of the pipe at once): about 2 s in all, each short job reported at 0.4 s
set J [list [list {sh -c {exec sleep 2 > f0 2>&1}} 2]]
for {set i 1} {$i <= 4} {incr i} { lappend J [list [list sh -c "exec sleep 0.4 > f$i 2>&1"] 0.4] }
set t [clock milliseconds]
set secs {}
jobs::run $J 2 [list apply {{d code out s} { lappend ::secs $d $s; return {} }}]
set wall [expr {([clock milliseconds] - $t) / 1000.0}]
puts "a 2 s job beside four of 0.4 s, 2 at a time: $wall s in all; job (run time): $secs"
check {$wall < 2.8} "jobs that let go of their pipe held the runner: $wall s in all, where 2 s will do"
foreach {d s} $secs { check {$s >= $d - 0.05 && $s < $d + 0.6} "a job of $d s reported as $s s" }
finish
