# needs: gds lef
# The LEF check proper (scripts/lef_pins.py): every LEF pin RECT lies on the GDS Metal1 pin shapes
# (8/2) labelled with that pin (8/25), every labelled pin shape is covered by its LEF pin, and
# SIZE/ORIGIN match the prBoundary.  lef_damage.tcl proves the same script catches a moved pin.
source $env(REPO)/tests/lib.tcl
kit::require magicrc
set lef [built lib/vireo_link.lef]
built gds
set rc [catch {exec $py $repo/scripts/lef_pins.py $lef $build/gds 2>@1} out]
regsub {\nchild process exited abnormally$} $out {} out
puts $out
check {$rc == 0} "LEF pins do not match the layout (see above)"
finish
