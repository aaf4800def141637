# needs: views
# LVS of the routed block (Magic extraction of the merged GDS, flattened; netgen through
# scripts/lvs.tcl) against its source netlist tests/cases/vl_chain.v with the cells' CDL.
# The check must be able to fail: the same layout against a schematic with two inverter inputs
# swapped, against one missing an inverter, against one made with vl_rx_1's CDL ports swapped in its
# .subckt statement (the schematic connects instances in the LEF's pin order: scripts/cdl.tcl), and a
# layout with one net's wires removed, must not pass; vl_rx_1's CDL with its .subckt line continued on
# a `+' line (the case c-cdl-continuation) must.
source $env(REPO)/tests/lib.tcl
kit::require techlef lefdefmap magicrc netgen
source $repo/tests/cases/block.tcl
set gds [block_build]
set cdls [glob $repo/cells/*/*.cdl]
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc spit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }
proc extract {gds tag} {
    file mkdir $tag
    set here [pwd]; cd $tag
    catch {magic $::repo/scripts/extract_block.tcl GDS $gds TOP vl_chain} out
    spit extract.log $out
    cd $here
    if {![file exists $tag/vl_chain.spice]} { puts "FAIL: $tag: no extracted netlist"; exit 1 }
    return [file normalize $tag/vl_chain.spice]
}
proc schematic {v tag {cells ""}} {
    global repo cdls build
    if {$cells eq ""} { set cells $cdls }
    exec tclsh $repo/scripts/cdl.tcl $v vl_chain $tag.cdl $build/lib/vireo_link.lef {*}$cells
    return [file normalize $tag.cdl]
}
# a copy of the source netlist with one change; the change must apply
proc damaged_v {tag pattern replacement} {
    global repo
    set t [slurp $repo/tests/cases/vl_chain.v]
    if {![regsub -line $pattern $t $replacement t]} { puts "FAIL: damage $tag does not apply"; exit 1 }
    spit $tag.v $t
    return $tag.v
}
set spice [extract $gds good]
set v [lvs $spice flat_vl_chain [schematic $repo/tests/cases/vl_chain.v good] vl_chain good]
check {$v eq "PASS"} "block LVS: $v"
puts "block LVS: $v"

# damaged schematics: inputs of u5 and u6 swapped; u7 left out
set sw [damaged_v swap {^(\s*vl_inv_1 u5 \(\.A\()n5(\).*)\n(\s*vl_inv_1 u6 \(\.A\()n6(\).*)$} {\1n6\2\n\3n5\4}]
set ms [damaged_v missing {^\s*vl_inv_1 u7 .*\n} {}]
foreach {tag vf} [list swap $sw missing $ms] {
    set v [lvs $spice flat_vl_chain [schematic $vf $tag] vl_chain $tag]
    check {$v ne "PASS"} "LVS against the damaged schematic ($tag) passed"
    puts "damaged schematic ($tag): $v"
}

# damaged CDL: vl_rx_1's two ports that the case c-lvs-port-order (tests/fixtures) exchanges, exchanged
# in its .subckt statement in whatever form it has (tests/lib.tcl: with_ports); the schematic connects
# each instance in the LEF's order, as a user's netlist would.  And the case c-cdl-continuation (that
# statement split by a `+' line, the same circuit) must pass, with its ports swapped must not.
# (the cells' CDLs with vl_rx_1's replaced by text t, written in folder tag)
proc withrx {tag t} {
    global cdls
    file mkdir $tag; spit $tag/vl_rx_1.cdl $t
    lmap f $cdls {expr {[file tail $f] eq "vl_rx_1.cdl" ? [file normalize $tag/vl_rx_1.cdl] : $f}}
}
set rx [slurp $repo/cells/vl_rx_1/vl_rx_1.cdl]
if {[catch {patch_swap $repo/tests/fixtures/c-lvs-port-order/swap.patch vl_rx_1} ab]} { fail "c-lvs-port-order: $ab" } else {
    set v [lvs $spice flat_vl_chain [schematic $repo/tests/cases/vl_chain.v swapcdl [withrx swapcdl [with_ports $rx vl_rx_1 [swap2 [spice::ports $rx vl_rx_1] {*}$ab]]]] vl_chain swapcdl]
    check {$v ne "PASS"} "block LVS with vl_rx_1's CDL ports swapped passed"
    puts "vl_rx_1's CDL with [join $ab { and }] swapped (c-lvs-port-order): $v"
}
if {[catch {patch_split $repo/tests/fixtures/c-cdl-continuation/continuation.patch vl_rx_1 $rx} ct]} { fail "c-cdl-continuation: $ct" } else {
    set v [lvs $spice flat_vl_chain [schematic $repo/tests/cases/vl_chain.v contcdl [withrx contcdl $ct]] vl_chain contcdl]
    check {$v eq "PASS"} "block LVS with vl_rx_1's .subckt line continued on a `+' line (c-cdl-continuation): $v"
    puts "vl_rx_1's CDL with its .subckt line continued (c-cdl-continuation): $v"
    set v [lvs $spice flat_vl_chain [schematic $repo/tests/cases/vl_chain.v contswap [withrx contswap [with_ports $ct vl_rx_1 [swap2 [spice::ports $ct vl_rx_1] A Y]]]] vl_chain contswap]
    check {$v ne "PASS"} "block LVS with the continued CDL's A and Y swapped passed"
    puts "the same with A and Y swapped: $v"
}

# damaged layout: net n8 loses its wires (an open), merged again from the DEF
set d [slurp block/vl_chain.def]
if {![regsub {(\n\s*- n8 [^\n]*)(\n\s*\+ ROUTED[^;]*);} $d {\1 ;} d]} { puts "FAIL: no routed n8 in the DEF"; exit 1 }
spit open.def $d
exec $py $repo/scripts/merge.py open.gds vl_chain open.def [kit::path lefdefmap] [kit::path techlef] \
    $build/lib/vireo_link.lef -- {*}[glob $build/gds/*.gds]
set v [lvs [extract [file normalize open.gds] open] flat_vl_chain [schematic $repo/tests/cases/vl_chain.v open] vl_chain open]
check {$v ne "PASS"} "LVS of the layout with net n8 open passed"
puts "damaged layout (n8 open): $v"
finish
