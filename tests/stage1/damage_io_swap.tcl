# Damage: vl_inv_1's pin labels A and Y swapped. LVS must fail, and so must the simulation.
source $env(REPO)/tests/lib.tcl
kit::require netgen magicrc spiceinit mosmodels
set cells [damaged vl_inv_1 {rlabel metal1 24 320 72 600 0 A} {rlabel metal1 24 320 72 600 0 SWAP}]
set f [open $cells/vl_inv_1/vl_inv_1.mag]; set t [read $f]; close $f
set t [string map {" 0 Y\n" " 0 A\n" " 0 SWAP\n" " 0 Y\n"} $t]
set f [open $cells/vl_inv_1/vl_inv_1.mag w]; puts -nonewline $f $t; close $f
set ext [extract vl_inv_1 $cells]
set v [lvs $ext/vl_inv_1.lvs.spice ctx_vl_inv_1 $repo/cells/vl_inv_1/vl_inv_1.cdl vl_inv_1 lvs]
puts "LVS on the damaged copy: $v"
check {[string match "FAIL:*" $v]} "LVS passed a cell with input and output swapped"
set s [funcsim vl_inv_1 $ext/vl_inv_1.pex.spice typ_1p20V_25C sim]
puts "simulation: [join $s {; }]"
check {[lsearch -glob $s "*Verilog*"] >= 0} "simulation passed a cell with input and output swapped"
finish
