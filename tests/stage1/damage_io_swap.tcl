# needs: none
# Damage: vl_inv_1's pin labels A and Y swapped. LVS must fail, and so must the simulation.
source $env(REPO)/tests/lib.tcl
kit::require netgen magicrc spiceinit mosmodels
set cells [damaged vl_inv_1 {rlabel metal1 24 320 72 600 0 A\nport 1 nsew signal input\nrlabel metal1 175 104 261 900 0 Y} \
    "rlabel metal1 24 320 72 600 0 Y\nport 1 nsew signal input\nrlabel metal1 175 104 261 900 0 A"]
set ext [lvs_catches vl_inv_1 $cells "a cell with input and output swapped"]
sim_catches vl_inv_1 $ext "a cell with input and output swapped"
finish
