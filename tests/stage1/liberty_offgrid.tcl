# needs: ext
# Between the grid points the table must still hold: re-simulate vl_inv_1 A->Y (both edges, typical
# corner, extracted netlist, the characterization's own deck) at slews and loads midway between grid
# points and compare with the committed table's bilinear interpolation: within 5 % or 2 ps, whichever
# is larger (lib::offgrid_ok, tried just past and just inside its limits below).  Two points: near an
# FO4 stage (slew 1-2, load 3-4), and the grid cell where a sweep of all midpoints found bilinear interpolation worst (slew 4-5, load 4-5: about -4 %).
source $env(REPO)/tests/lib.tcl
kit::require mosmodels spiceinit
source $repo/scripts/characterize.tcl
source $repo/scripts/libcompare.tcl
set cell vl_inv_1
built ext/$cell/$cell.pex.spice
dict for {n v} $kit::corners { if {[lindex $v 0] eq "mos_tt"} { set corner $n } }
set T [lib::read $repo/lib/vireo_link_$corner.lib]
lassign [char::grid $cell] S L
set arc [lindex [char::arcs [char::func $cell]] 0]
set a [lib::arc $T $cell [dict get $arc to] [dict get $arc from]]
foreach {i j} {1 3 4 4} {
    set s [expr {([lindex $S $i] + [lindex $S $i+1]) / 2.0}]
    set l [expr {([lindex $L $j] + [lindex $L $j+1]) / 2.0}]
    set r [char::point [pwd]/run_$i$j $cell $corner $arc $s $l]
    foreach e {r f} {
        set x [dict get $r $e]
        set t cell_[dict get $x out]
        set sim [dict get $x delay]
        set tab [lib::interp [dict get $a $t] $s $l]
        puts [format "%s at slew %.4f ns, load %.4f pF: simulated %.4f, table %.4f ns (%+.1f %%)" $t $s $l $sim $tab [expr {100 * ($tab - $sim) / $sim}]]
        check {[lib::offgrid_ok $tab $sim]} "$t off the grid: table $tab against simulated $sim ns"
    }
}
# the tolerance at its limits: 5 % where that is more than 2 ps (a 0.2 ns delay), 2 ps where 5 % is
# less (a 0.02 ns delay); just past each must fail, just inside must pass, on both sides
foreach {sim tab want} {
    0.2 0.211 0  0.2 0.189 0  0.2 0.209 1  0.2 0.191 1
    0.02 0.0221 0  0.02 0.0179 0  0.02 0.0219 1  0.02 0.0181 1
} {
    set ok [lib::offgrid_ok $tab $sim]
    puts "tolerance case: table $tab against simulated $sim: [expr {$ok ? {within} : {outside}}]"
    check {$ok == $want} "tolerance case table $tab, simulated $sim: [expr {$ok ? {within} : {outside}}], expected the other"
}
finish
