# Damage: the only contact of input A (the poly contact) removed from vl_inv_1. LVS must fail.
source $env(REPO)/tests/lib.tcl
kit::require netgen magicrc
set cells [damaged vl_inv_1 {<< polycont >>\nrect 32 444 64 476} {}]
set ext [extract vl_inv_1 $cells]
set v [lvs $ext/vl_inv_1.lvs.spice ctx_vl_inv_1 $repo/cells/vl_inv_1/vl_inv_1.cdl vl_inv_1 lvs]
puts "LVS on the damaged copy: $v"
check {[string match "FAIL:*" $v]} "LVS passed a cell whose input has no contact"
finish
