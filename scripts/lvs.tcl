# netgen: compare an extracted netlist with the hand-written CDL and judge the report.
# env: LAYOUT (spice file), LCELL (its subcircuit), SCHEM (cdl), SCELL, OUT (report file), SETUP (kit netgen setup).
# netgen prints "match uniquely" even with property errors and exits 0 on mismatches,
# so the verdict is read from the report: a clean compare, no property errors, matching pins.
# netgen matches pins by name; a netlist that instantiates the cell (a user's, the block's schematic)
# connects them by position.  So the two subcircuits' ports must also come in the same order: the
# layout's is the order of its ports in the .mag, which the LEF's pins follow.
lvs [list $env(LAYOUT) $env(LCELL)] [list $env(SCHEM) $env(SCELL)] $env(SETUP) $env(OUT)
set f [open $env(OUT)]; set rep [read $f]; close $f
set bad {}
if {![regexp {Final result: Circuits match uniquely\.} $rep]} { lappend bad "circuits do not match uniquely" }
if {[regexp {Property errors were found} $rep]} { lappend bad "property errors" }
if {![regexp {Cell pin lists are equivalent\.} $rep]} { lappend bad "pin lists differ" }
# the ports of subcircuit name in a netlist file, in order ({} where it is not there), read as SPICE
# reads them (scripts/spice.tcl)
source [file join [file dirname [file normalize [info script]]] spice.tcl]
proc ports {file name} {
    set f [open $file]; set t [read $f]; close $f
    if {[catch {spice::ports $t $name} p]} { return {} }
    return $p
}
set lp [ports $env(LAYOUT) $env(LCELL)]; set sp [ports $env(SCHEM) $env(SCELL)]
if {![llength $lp] || ![llength $sp]} {
    lappend bad "no port list for [expr {![llength $lp] ? "$env(LCELL) in $env(LAYOUT)" : "$env(SCELL) in $env(SCHEM)"}]"
} elseif {[string toupper $lp] ne [string toupper $sp]} {
    lappend bad "port order differs: layout $env(LCELL) ($lp), schematic $env(SCELL) ($sp)"
}
set vf [open $env(OUT).verdict w]
puts $vf [expr {[llength $bad] ? "FAIL: [join $bad {; }]" : "PASS"}]
close $vf
quit
