# needs: views
# DRC (kit deck, maximal rules, no density) of the routed block: the chain of inverters with
# OpenROAD's taps and fillers, routed and streamed out (scripts/block.tcl), in this folder.
# Also: every library cell is in it, and the router kept off each row's bias track (Metal3).
source $env(REPO)/tests/lib.tcl
kit::require drc techlef lefdefmap
source $repo/tests/cases/block.tcl
set gds [block_build]
set all [lsort [lmap d [glob -type d $repo/cells/*] {file tail $d}]]
check {[lsort [dict get $::block cells]] eq $all} "block holds [dict get $::block cells], not every library cell ($all)"
check {[dict get $::block unblocked] eq {}} "no Metal3 blockage on the bias track of [dict get $::block unblocked]"
check {[dict get $::block bias] eq {}} "signal Metal3 on the bias track: [dict get $::block bias]"
check {[dict get $::block planted] ne {}} "the bias-track check missed a wire drawn on the track"
set v [drc $gds vl_chain drc_block]
check {![llength $v]} [join $v {, }]
puts "DRC: [expr {[llength $v] ? [join $v {, }] : {clean}}]"
finish
