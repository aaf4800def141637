#!/usr/bin/env tclsh
# Verilog view: every cell's function module (cells/<c>/<c>.v) with a specify block whose delays are the
# typical Liberty's cell_rise/cell_fall at ONE table point, kit::char `specify` (slew index, load index,
# 0-based; the load index is the cell's own, drive-scaled).  Delays in ns to 1 ps (timescale 1ns/1ps).
#   tclsh scripts/verilog.tcl [-lib DIR] [-out FILE]
set top [file dirname [file dirname [file normalize [info script]]]]
source $top/tech/kit.tcl
source $top/scripts/libcompare.tcl
array set opt [list -lib $top/build/lib -out $top/build/lib/vireo_link.v]
array set opt $argv

# the typical corner: the one simulated with the typical models
dict for {n v} $kit::corners { if {[lindex $v 0] eq "mos_tt"} { set corner $n } }
set T [lib::read $opt(-lib)/vireo_link_$corner.lib]
lassign [dict get $kit::char specify] si li
set o [open $opt(-out).part w]
puts $o "// vireo-link cells: function and timing.  Written by scripts/verilog.tcl; do not edit."
puts $o "// specify delays (rise, fall of the output) = vireo_link_$corner.lib cell_rise/cell_fall at"
puts $o "// input slew index $si and load index $li (0-based) of each cell's own tables; each specify block"
puts $o "// names the slew and load of that point (a line driver's load axis is its line's capacitance)."
puts $o "`timescale 1ns/1ps"
foreach d [lsort [glob -type d $top/cells/*]] {
    set c [file tail $d]
    set f [open $d/$c.v]; set v [string trim [read $f]]; close $f
    set spec {}
    if {$c in [lib::cells $T]} {
        foreach p [lib::groups [lib::cell $T $c] pin] {
            set pn [lindex $p 2]
            foreach t [lib::groups [lindex $p 3] timing] {
                set rel [lib::attr [lindex $t 3] related_pin]
                set a [lib::arc $T $c $pn $rel]
                set r [lindex [dict get $a cell_rise] 2 $si $li]
                set fl [lindex [dict get $a cell_fall] 2 $si $li]
                lappend spec [format "    // %s -> %s at input slew %g ns, load %g pF" $rel $pn [lindex [dict get $a cell_rise] 0 $si] [lindex [dict get $a cell_rise] 1 $li]]
                lappend spec [format "    (%s => %s) = (%.3f, %.3f);" $rel $pn $r $fl]
            }
        }
    }
    if {[llength $spec]} {
        if {![regsub {\n\s*endmodule\s*$} $v "\n  specify\n[join $spec \n]\n  endspecify\nendmodule" v]} {
            error "$c.v: no endmodule at the end"
        }
    }
    puts $o "\n$v"
}
close $o
file rename -force $opt(-out).part $opt(-out)
puts "wrote $opt(-out)"
