# For the block tests (after tests/lib.tcl): build the routed test block (tests/cases/vl_chain.v)
# in this test's folder from the built library views, and read a few facts off it into ::block:
# cells (placed in the top), bias (Metal3 on a bias track, um boxes), unblocked (rows without a
# Metal3 blockage on their bias track), planted (bias found after drawing a wire on one: the
# check's own control, must not be empty).  Returns the merged GDS.
proc block_build {} {
    global repo py
    # the first (typical) corner's Liberty
    set lib [built lib/vireo_link_[lindex [dict keys $kit::corners] 0].lib]
    if {[catch {exec tclsh $repo/scripts/block.tcl -netlist $repo/tests/cases/vl_chain.v -top vl_chain \
            -lib $lib -libdir [file dirname [built lib/vireo_link.lef]] -gdsdir [built gds] -out block} out]} {
        puts $out; puts "FAIL: the block did not build"; exit 1
    }
    puts $out
    set args [list block/vl_chain.gds vl_chain block/vl_chain.def [kit::path lefdefmap] \
        $tpl::m1_pitch $tpl::bias_track $tpl::row_h]
    set ::block [dict create cells {} bias {} unblocked {} planted {}]
    foreach line [split [exec $py $repo/tests/cases/block_facts.py {*}$args] \n] {
        dict set ::block [lindex $line 0] [lrange $line 1 end]
    }
    regexp -line {^bias (.*)$} [exec $py $repo/tests/cases/block_facts.py {*}$args plant] -> planted
    dict set ::block planted $planted
    return [file normalize block/vl_chain.gds]
}
