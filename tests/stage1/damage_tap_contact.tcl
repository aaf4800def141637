# needs: none
# Damage: the tap's only ntap contact removed.  The pMOS bulks of the cell beside it then float,
# and its LVS in context (tap | cell | tap) must fail.
source $env(REPO)/tests/lib.tcl
kit::require netgen magicrc
set tap ${tpl::prefix}tap
set cells [damaged $tap {<< nsubdiffcont >>\nrect 80 992 112 1024} {}]
lvs_catches vl_inv_1 $cells "a cell whose taps do not reach its well"
finish
