# needs: ext
# LVS: every cell's extraction (between two taps, scripts/extract.tcl) against its hand-written CDL,
# with netgen; the verdict is read from the report (scripts/lvs.tcl).  Cells without devices (tap,
# filler) netgen cannot compare: their pins must match, and the tap's wells are proven by every
# other cell's compare (the pMOS bulk reaches VDD only through the tap's ntap).
source $env(REPO)/tests/lib.tcl
kit::require netgen
foreach d [glob -type d $repo/cells/*] {
    set c [file tail $d]
    set v [lvs [built ext/$c/$c.lvs.spice] ctx_$c $d/$c.cdl $c lvs_$c]
    if {$c ni [logic_cells]} {
        set f [open lvs_$c.rpt]; set rep [read $f]; close $f
        set ok [expr {[regexp {has no elements} $rep] && [regexp {Cell pin lists are equivalent\.} $rep]}]
        puts "$c: no devices; pins [expr {$ok ? {match} : {differ}}]"
        check {$ok} "$c: pins differ or it has devices: $v"
    } else {
        puts "$c: $v"
        check {$v eq "PASS"} "$c: $v"
    }
}
finish
