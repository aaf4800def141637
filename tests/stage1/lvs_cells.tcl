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
# VDD and VSS) and another cell (vl_wdrv_1's A and Y), each on a copy of that one CDL, in whatever form
# its .subckt statement has.  A legal `+' continuation must change nothing (the case c-cdl-continuation,
# and each logic cell's statement split after each port), and the split forms swapped must still fail.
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
# a subcircuit's ports in a netlist, in order, as SPICE reads them (scripts/spice.tcl: `+' lines continue
# the statement); {} where it is not there
proc subports {file name} {
    if {[catch {spice::ports [slurp $file] $name} p]} { return {} }
    return $p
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

# damage: two ports swapped in a copy of one CDL's .subckt statement, in whatever form it has
# (tests/lib.tcl: with_ports); LVS of the cell must fail on it
proc swapped {cell cdl tag} {
    global build
    set v [lvs $build/ext/$cell/$cell.lvs.spice ctx_$cell $cdl $cell $tag]
    puts "$tag: $v"
    check {[string match "FAIL:*port order*" $v]} "$tag: LVS gave `$v', expected a failure on the port order"
}
proc spit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h; return [file normalize $f] }
# the case c-lvs-port-order: the two ports its patch exchanges, exchanged in today's CDL
if {[catch {patch_swap $repo/tests/fixtures/c-lvs-port-order/swap.patch vl_rx_1} ab]} { fail "c-lvs-port-order: $ab" } else {
    set t [slurp $repo/cells/vl_rx_1/vl_rx_1.cdl]
    swapped vl_rx_1 [spit c-lvs-port-order.cdl [with_ports $t vl_rx_1 [swap2 [spice::ports $t vl_rx_1] {*}$ab]]] "c-lvs-port-order ([join $ab { and }] swapped)"
}
foreach {cell a b} {vl_inv_1 VDD VSS vl_wdrv_1 A Y} {
    set t [slurp $repo/cells/$cell/$cell.cdl]
    swapped $cell [spit ${cell}_swapped.cdl [with_ports $t $cell [swap2 [spice::ports $t $cell] $a $b]]] "$cell $a and $b swapped"
}
# a legal `+' continuation changes nothing: the case c-cdl-continuation (vl_rx_1's .subckt statement
# split where its patch splits it, tests/lib.tcl: patch_split, on a copy of the CDL in whatever form it
# has), and every logic cell's statement split after each of its ports (a
# comment line inside) must pass LVS with the same port order; the same split forms with two ports
# exchanged must still fail
set cc $repo/tests/fixtures/c-cdl-continuation/continuation.patch
if {[catch {patch_split $cc vl_rx_1 [slurp $repo/cells/vl_rx_1/vl_rx_1.cdl]} t]} { fail "c-cdl-continuation: $t" } else {
    set f [spit c-cdl-continuation.cdl $t]
    set v [lvs $build/ext/vl_rx_1/vl_rx_1.lvs.spice ctx_vl_rx_1 $f vl_rx_1 c-cdl-continuation]
    puts "c-cdl-continuation: $v; ports [subports $f vl_rx_1]"
    check {$v eq "PASS"} "c-cdl-continuation: LVS gave `$v'"
    check {[subports $f vl_rx_1] eq [lefpins $lef vl_rx_1]} "c-cdl-continuation: the CDL's ports ([subports $f vl_rx_1]) are not the LEF's ([lefpins $lef vl_rx_1])"
    swapped vl_rx_1 [spit c-cdl-continuation-swapped.cdl [with_ports $t vl_rx_1 [swap2 [spice::ports $t vl_rx_1] A Y]]] "c-cdl-continuation with A and Y swapped"
}
foreach c [logic_cells] {
    set t [slurp $repo/cells/$c/$c.cdl]
    set n [llength [spice::ports $t $c]]
    for {set k 0} {$k < $n} {incr k} {
        set s [split_ports $t $c $k]
        set f [spit ${c}_split$k.cdl $s]
        set v [lvs $build/ext/$c/$c.lvs.spice ctx_$c $f $c ${c}_split$k]
        check {$v eq "PASS" && [subports $f $c] eq [lefpins $lef $c]} "$c split after $k ports: LVS `$v', ports [subports $f $c]"
    }
    puts "$c: its .subckt statement split after each of its $n ports: LVS and port order as before"
    set p [spice::ports $t $c]
    swapped $c [spit ${c}_split_swapped.cdl [split_ports [with_ports $t $c [swap2 $p [lindex $p 0] [lindex $p 1]]] $c 1]] "$c split, [lindex $p 0] and [lindex $p 1] swapped"
}
finish
