# needs: ext lef
# LVS: every cell's extraction (between two taps, scripts/extract.tcl) against its hand-written CDL,
# with netgen; the verdict is read from the report (scripts/lvs.tcl).  Cells without devices (tap,
# filler) netgen cannot compare: their pins must match, and the tap's wells are proven by every
# other cell's compare (the pMOS bulk reaches VDD only through the tap's ntap).
# Port order: netgen matches pins by name, a user's netlist connects them by position, so the views
# must list them in one order: the CDL's .subckt line as the layout's extraction (scripts/lvs.tcl
# fails otherwise), the extraction as the LEF, and the Verilog module's ports as the LEF's signal
# pins.  Damage that LVS alone must catch: two ports swapped in a CDL's .subckt line (the case
# c-lvs-port-order, tests/fixtures: vl_rx_1's A and Y), and the same for another kind of port (vl_inv_1's
# VDD and VSS) and another cell (vl_wdrv_1's A and Y), each on a copy of that one CDL.
source $env(REPO)/tests/lib.tcl
kit::require netgen
set lef [built lib/vireo_link.lef]
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
# a cell's pins in the LEF, in order
proc lefpins {lef cell} {
    set t [slurp $lef]
    if {![regexp -indices "\nMACRO $cell\n" $t at] || ![regexp -start [lindex $at 1] -indices "\nEND $cell\n" $t end]} { return {} }
    return [lmap {- p} [regexp -all -inline -line {^\s*PIN\s+(\S+)} [string range $t [lindex $at 1] [lindex $end 0]]] {set p}]
}
# a subcircuit's ports in a netlist, in order
proc subports {file name} {
    foreach {- n p} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)\s*(.*)$} [slurp $file]] {
        if {[string equal -nocase $n $name]} { return [regexp -all -inline {\S+} $p] }
    }
    return {}
}
foreach d [glob -type d $repo/cells/*] {
    set c [file tail $d]
    set ext [built ext/$c/$c.lvs.spice]
    set v [lvs $ext ctx_$c $d/$c.cdl $c lvs_$c]
    if {$c ni [logic_cells]} {
        set rep [slurp lvs_$c.rpt]
        set ok [expr {[regexp {has no elements} $rep] && [regexp {Cell pin lists are equivalent\.} $rep]}]
        puts "$c: no devices; pins [expr {$ok ? {match} : {differ}}]"
        check {$ok} "$c: pins differ or it has devices: $v"
        check {![string match "*port order*" $v]} "$c: $v"
    } else {
        puts "$c: $v"
        check {$v eq "PASS"} "$c: $v"
    }
    # the views' port orders
    set lp [lefpins $lef $c]; set xp [subports $ext ctx_$c]; set cp [subports $d/$c.cdl $c]
    if {![regexp {module\s+\w+\s*\(([^)]*)\)} [regsub -all {//[^\n]*} [slurp $d/$c.v] ""] -> vh]} { fail "$c: no module header in $c.v"; continue }
    set vp [regexp -all -inline {\w+} [regsub -all {\m(input|output|inout|wire)\M} $vh ""]]
    set sig [lmap p $lp {if {$p in {VDD VSS}} continue; set p}]
    puts "$c: LEF $lp; extraction $xp; CDL $cp; Verilog $vp"
    check {[llength $lp] && $xp eq $lp} "$c: the extraction's ports ($xp) are not in the LEF's order ($lp)"
    check {$cp eq $lp} "$c: the CDL's ports ($cp) are not in the LEF's order ($lp)"
    check {$vp eq $sig} "$c: the Verilog module's ports ($vp) are not the LEF's signal pins in order ($sig)"
}

# damage: two ports swapped in a copy of one CDL's .subckt line; LVS of the cell must fail on it
proc swapped {cell cdl tag} {
    global build
    set v [lvs $build/ext/$cell/$cell.lvs.spice ctx_$cell $cdl $cell $tag]
    puts "$tag: $v"
    check {[string match "FAIL:*port order*" $v]} "$tag: LVS gave `$v', expected a failure on the port order"
}
file mkdir case/cells/vl_rx_1
file copy $repo/cells/vl_rx_1/vl_rx_1.cdl case/cells/vl_rx_1/
if {[catch {exec patch -s -p1 -d case -i $repo/tests/fixtures/c-lvs-port-order/swap.patch} err]} { fail "c-lvs-port-order: the patch did not apply: $err" } else {
    swapped vl_rx_1 case/cells/vl_rx_1/vl_rx_1.cdl c-lvs-port-order
}
foreach {cell a b} {vl_inv_1 VDD VSS vl_wdrv_1 A Y} {
    set t [slurp $repo/cells/$cell/$cell.cdl]
    set p [subports $repo/cells/$cell/$cell.cdl $cell]
    set i [lsearch $p $a]; set j [lsearch $p $b]
    set q [lreplace [lreplace $p $i $i $b] $j $j $a]
    if {![regsub -line -nocase "^(\\.subckt\\s+$cell\\s+).*$" $t "\\1$q" t]} { fail "$cell: no .subckt line to damage"; continue }
    set h [open ${cell}_swapped.cdl w]; puts -nonewline $h $t; close $h
    swapped $cell ${cell}_swapped.cdl "$cell $a and $b swapped"
}
finish
