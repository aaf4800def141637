# needs: none
# Damage: vl_inv_1's output strap cut between the nMOS and pMOS drains (an inner node split).
# LVS must fail, and so must the functional simulation of the extracted netlist.
source $env(REPO)/tests/lib.tcl
kit::require netgen magicrc spiceinit mosmodels
set cells [damaged vl_inv_1 {rect 175 104 261 900} "rect 175 104 261 300\nrect 175 700 261 900"]
set ext [lvs_catches vl_inv_1 $cells "a cell with its output node cut"]
sim_catches vl_inv_1 $ext "a cell with its output node cut"
finish
