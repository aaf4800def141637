# Magic: write one cell's GDS.  env: CELL, OUT (file).
# Run: magic -dnull -noconsole -rcfile <kit magicrc> scripts/gds.tcl
set top [file dirname [file dirname [file normalize [info script]]]]
# CELLS_DIR: where cell folders are read from (tests point it at damaged copies)
set cdir [expr {[info exists env(CELLS_DIR)] ? $env(CELLS_DIR) : "$top/cells"}]
addpath $cdir/$env(CELL)
load $env(CELL)
gds write $env(OUT)
quit -noprompt
