# Damage: vl_inv_1's output strap cut between the nMOS and pMOS drains (an inner node split).
# LVS must fail, and so must the functional simulation of the extracted netlist.
source $env(REPO)/tests/lib.tcl
kit::require netgen magicrc spiceinit mosmodels
set cells [damaged vl_inv_1 {rect 175 104 261 900} "rect 175 104 261 300\nrect 175 700 261 900"]
set ext [extract vl_inv_1 $cells]
set v [lvs $ext/vl_inv_1.lvs.spice ctx_vl_inv_1 $repo/cells/vl_inv_1/vl_inv_1.cdl vl_inv_1 lvs]
puts "LVS on the damaged copy: $v"
check {[string match "FAIL:*" $v]} "LVS passed a cell with its output node cut"
set s [funcsim vl_inv_1 $ext/vl_inv_1.pex.spice typ_1p20V_25C sim]
puts "simulation: [join $s {; }]"
check {[lsearch -glob $s "*Verilog*"] >= 0} "simulation passed a cell with its output node cut"
finish
