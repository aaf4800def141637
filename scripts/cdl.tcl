#!/usr/bin/env tclsh
# The schematic for a block's LVS: a flat structural Verilog netlist (named connections only) as a
# CDL top subcircuit, after the cells' hand-written CDL.  Cell pins the Verilog leaves out that the
# CDL has (VDD, VSS) connect to the nets of the same name, which become ports of the top.
# Each instance connects by position, as a user's netlist would: in the order of the cell's pins in
# the LEF (the layout's order), not the CDL's own, so a CDL whose ports come in another order does
# not match the layout.
# usage: tclsh scripts/cdl.tcl NETLIST.v TOP OUT.cdl LEF CELL.cdl...
lassign $argv vfile topname out lef
set cdls [lrange $argv 4 end]
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
source [file join [file dirname [file normalize [info script]]] spice.tcl]

# the cells' pin orders, from the LEF (MACRO ... PIN ... END macro)
set order {}
set mac ""
foreach l [split [slurp $lef] \n] {
    if {[regexp {^\s*MACRO\s+(\S+)} $l -> mac]} { dict set order $mac {}; continue }
    if {$mac ne "" && [regexp {^\s*PIN\s+(\S+)} $l -> pin]} { dict lappend order $mac $pin }
    if {$mac ne "" && [regexp "^\\s*END\\s+$mac\\s*\$" $l]} { set mac "" }
}
set text ""
foreach f $cdls { append text [string trim [slurp $f]] \n }
set supplies {VDD VSS}
# the subcircuits the CDL defines, read as SPICE reads them (a `+' line continues a .subckt line)
set defined [lmap n [dict keys [spice::subckts $text]] {string tolower $n}]

set v [regsub -all {//[^\n]*|/\*.*?\*/} [slurp $vfile] ""]
if {![regexp "module\\s+$topname\\s*\\((.*?)\\);(.*?)endmodule" $v -> header body]} {
    puts stderr "cdl: no module $topname in $vfile"; exit 1
}
set ports [regexp -all -inline {\w+} [regsub -all {\m(input|output|inout|wire)\M} $header ""]]
set lines [list "$text" "* $topname: from [file tail $vfile]" ".SUBCKT $topname $ports $supplies"]
set n 0
foreach {- cell inst conns} [regexp -all -inline {(\w+)\s+(\w+)\s*\(\s*(\.[^;]*?)\)\s*;} $body] {
    if {![dict exists $order $cell] || ![llength [dict get $order $cell]]} { puts stderr "cdl: no pins of $cell in $lef ($inst)"; exit 1 }
    if {[string tolower $cell] ni $defined} { puts stderr "cdl: no CDL for $cell ($inst)"; exit 1 }
    set c [dict create]
    foreach {- pin net} [regexp -all -inline {\.(\w+)\s*\(\s*(\w+)\s*\)} $conns] { dict set c $pin $net }
    set nets {}
    foreach p [dict get $order $cell] {
        if {[dict exists $c $p]} { lappend nets [dict get $c $p]
        } elseif {$p in $supplies} { lappend nets $p
        } else { puts stderr "cdl: $inst.$p unconnected"; exit 1 }
    }
    lappend lines "X$inst $nets $cell"
    incr n
}
if {!$n} { puts stderr "cdl: no instances in $topname"; exit 1 }
lappend lines ".ENDS"
set f [open $out w]; puts $f [join $lines \n]; close $f
