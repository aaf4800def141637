# Damage: the tap's only ntap contact removed.  The pMOS bulks of the cell beside it then float,
# and its LVS in context (tap | cell | tap) must fail.
source $env(REPO)/tests/lib.tcl
kit::require netgen magicrc
set tap ${tpl::prefix}tap
set cells [damaged $tap {<< nsubdiffcont >>\nrect 80 992 112 1024} {}]
set ext [extract vl_inv_1 $cells]
set v [lvs $ext/vl_inv_1.lvs.spice ctx_vl_inv_1 $repo/cells/vl_inv_1/vl_inv_1.cdl vl_inv_1 lvs]
puts "LVS beside the damaged tap: $v"
check {[string match "FAIL:*" $v]} "LVS passed a cell whose taps do not reach its well"
finish
