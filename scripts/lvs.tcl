# netgen: compare an extracted netlist with the hand-written CDL and judge the report.
# env: LAYOUT (spice file), LCELL (its subcircuit), SCHEM (cdl), SCELL, OUT (report file), SETUP (kit netgen setup).
# netgen prints "match uniquely" even with property errors and exits 0 on mismatches,
# so the verdict is read from the report: a clean compare, no property errors, matching pins.
lvs [list $env(LAYOUT) $env(LCELL)] [list $env(SCHEM) $env(SCELL)] $env(SETUP) $env(OUT)
set f [open $env(OUT)]; set rep [read $f]; close $f
set bad {}
if {![regexp {Final result: Circuits match uniquely\.} $rep]} { lappend bad "circuits do not match uniquely" }
if {[regexp {Property errors were found} $rep]} { lappend bad "property errors" }
if {![regexp {Cell pin lists are equivalent\.} $rep]} { lappend bad "pin lists differ" }
set vf [open $env(OUT).verdict w]
puts $vf [expr {[llength $bad] ? "FAIL: [join $bad {; }]" : "PASS"}]
close $vf
quit
