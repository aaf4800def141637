# LVS: every cell's extraction (between two taps, scripts/extract.tcl) against its hand-written CDL,
# with netgen; the verdict is read from the report (scripts/lvs.tcl).  The tap has no devices,
# so netgen cannot compare it: its pins must match, and its wells are proven by every other
# cell's compare (the pMOS bulk reaches VDD only through the tap's ntap).
source $env(REPO)/tests/lib.tcl
kit::require netgen
set tap ${tpl::prefix}tap
foreach d [glob -type d $repo/cells/*] {
    set c [file tail $d]
    set v [lvs [built ext/$c/$c.lvs.spice] ctx_$c $d/$c.cdl $c lvs_$c]
    if {$c eq $tap} {
        set f [open lvs_$c.rpt]; set rep [read $f]; close $f
        set ok [expr {[regexp {has no elements} $rep] && [regexp {Cell pin lists are equivalent\.} $rep]}]
        puts "$c: no devices; pins [expr {$ok ? {match} : {differ}}]"
        check {$ok} "$c: pins differ or the tap has devices: $v"
    } else {
        puts "$c: $v"
        check {$v eq "PASS"} "$c: $v"
    }
}
finish
