# Magic: extract one cell as a router would use it.  A tapless cell's wells reach the rails only
# through taps, so it is extracted between two taps (tap | cell | tap), flattened.  Writes in the
# current directory:
#   <cell>.lvs.spice  devices only, style ngspice(lvs): netgen compares it with the CDL
#   <cell>.pex.spice  devices and coupling capacitance, style ngspice(): for simulation
# env: CELL.  The subcircuit is ctx_<cell>; its ports are the cell's labels (the taps' VDD/VSS
# labels name the same nets).
set top [file dirname [file dirname [file normalize [info script]]]]
# CELLS_DIR: where cell folders are read from (tests point it at damaged copies)
set cdir [expr {[info exists env(CELLS_DIR)] ? $env(CELLS_DIR) : "$top/cells"}]
source $top/tech/template.tcl
source $top/tech/kit.tcl
source $top/scripts/magic_load.tcl
source $top/scripts/spice.tcl
set cell $env(CELL)
set tap ${tpl::prefix}tap
proc width {c} { global cdir; vl_load $cdir $c; return [lindex [property FIXED_BBOX] 2] }   ;# microns
set order [expr {$cell eq $tap ? [list $tap] : [list $tap $cell $tap]}]
set widths [lmap c $order {width $c}]
cellname create ctx
load ctx
set x 0
foreach c $order w $widths {
    box $x 0 $x 0
    getcell $c
    set x [expr {$x + $w}]
}
select top cell
flatten -nolabels ctx_$cell
load ctx_$cell
# the cell's own ports, read from its .mag (rlabel lines in 1/200 um), again at the top
set x0 [expr {$cell eq $tap ? 0 : [lindex $widths 0]}]
set f [open $cdir/$cell/$cell.mag]
set lab {}
foreach line [split [read $f] \n] {
    if {[lindex $line 0] eq "rlabel"} {
        lassign $line - layer x1 y1 x2 y2 - lab
        box [expr {$x0 + $x1/200.0}] [expr {$y1/200.0}] [expr {$x0 + $x2/200.0}] [expr {$y2/200.0}]
        label $lab c $layer
    } elseif {[lindex $line 0] eq "port" && $lab ne ""} {
        # a port drawn as several shapes: the first label makes it, the rest join it
        if {![info exists made($lab)]} { port make [lindex $line 1]; set made($lab) 1 }
        set lab {}
    }
}
close $f
foreach style {lvs pex} xstyle {ngspice(lvs) ngspice()} {
    file delete -force $cell.$style.spice
    extract style $xstyle
    extract do local
    extract all
    ext2spice lvs
    if {$style eq "pex"} { ext2spice cthresh 0 }
    ext2spice -o $cell.$style.spice.part
}
# both netlists hold the context subcircuit with the supplies among its ports, or neither is kept
foreach style {lvs pex} {
    vl_written $cell.$style.spice.part
    set f [open $cell.$style.spice.part]; set t [read $f]; close $f
    if {[catch {spice::ports $t ctx_$cell} ports] || "VDD" ni $ports || "VSS" ni $ports} {
        vl_die "[pwd]/$cell.$style.spice.part: no subcircuit ctx_$cell with VDD and VSS ports"
    }
}
foreach style {lvs pex} { file rename -force $cell.$style.spice.part $cell.$style.spice }
quit -noprompt
