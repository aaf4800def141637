# needs: none
# Damage: the only contact of input A (the poly contact) removed from vl_inv_1. LVS must fail.
source $env(REPO)/tests/lib.tcl
kit::require netgen magicrc
set cells [damaged vl_inv_1 {<< polycont >>\nrect 32 444 64 476} {}]
lvs_catches vl_inv_1 $cells "a cell whose input has no contact"
finish
