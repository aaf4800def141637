# Magic: write one cell's GDS.  env: CELL, OUT (file).
# Run: magic -dnull -noconsole -rcfile <kit magicrc> scripts/gds.tcl
set top [file dirname [file dirname [file normalize [info script]]]]
source $top/tech/kit.tcl
source $top/scripts/magic_load.tcl
# CELLS_DIR: where cell folders are read from (tests point it at damaged copies)
set cdir [expr {[info exists env(CELLS_DIR)] ? $env(CELLS_DIR) : "$top/cells"}]
vl_load $cdir $env(CELL)
# written under another name first, so a run that dies leaves no GDS a later step could trust
file delete -force $env(OUT)
gds write $env(OUT).part
vl_written $env(OUT).part
file rename -force $env(OUT).part $env(OUT)
quit -noprompt
