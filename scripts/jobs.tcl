# Running commands in parallel, the one place for it: scripts/characterize.tcl, tests/run.tcl and the
# link bench (link/bench.tcl).
# A job is done when its process has ended, known from the end of its output pipe and the exit
# status that closing the pipe returns: no status file is read, so none can be read half-written.
#   jobs::run JOBS N DONE ?PREP?
# JOBS: list of {cmd data}; cmd is an exec-style word list (its output goes where it redirects it,
# else into the pipe and is returned); at most N run at once.  DONE is a command prefix, called from
# the main loop (so its errors propagate) as  {*}DONE data code output seconds  (seconds: its run
# time) and returns a list of further jobs to queue (a retry), or {}.  PREP, if given, is a command
# prefix called as  {*}PREP data  as a job leaves the queue, returning its {cmd data}: a job whose
# input depends on jobs that end after it was queued.
namespace eval jobs {
    variable ended {}
    variable out
    proc readable {ch} {
        variable out; variable ended
        append out($ch) [read $ch]
        if {![eof $ch]} return
        fconfigure $ch -blocking 1
        set code 0
        if {[catch {close $ch} msg opts]} {
            set ec [dict get $opts -errorcode]
            # CHILDSTATUS pid code; a process killed by a signal counts as failed
            set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 1}]
        }
        lappend ended [list $ch $code]
    }
    proc run {jobs n done {prep {}}} {
        variable ended; variable out
        set queue $jobs
        set running {}
        while {[llength $queue] || [dict size $running]} {
            while {[llength $queue] && [dict size $running] < $n} {
                set queue [lassign $queue j]
                if {[llength $prep]} { set j [{*}$prep [lindex $j 1]] }
                lassign $j cmd data
                # stderr joins stdout in the pipe unless the command redirects it.  A shell holds the
                # pipe until the command has ended: a command that sends its own output to a file would
                # otherwise close the pipe at once, and closing it would then wait for the process
                set ch [open |[concat [list sh -c {"$@"; exit $?} sh] $cmd [list 2>@1]] r]
                fconfigure $ch -blocking 0
                set out($ch) ""
                fileevent $ch readable [list jobs::readable $ch]
                dict set running $ch [list $data [clock milliseconds]]
            }
            if {![llength $ended]} { vwait jobs::ended }
            set e $ended; set ended {}
            foreach x $e {
                lassign $x ch code
                lassign [dict get $running $ch] data start; dict unset running $ch
                set o $out($ch); unset out($ch)
                set s [expr {([clock milliseconds] - $start) / 1000.0}]
                lappend queue {*}[{*}$done $data $code $o $s]
            }
        }
    }
}
