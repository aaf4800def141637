# needs: views
# The committed Liberty files (lib/) against the ones just regenerated (build/lib/): same cells, pins and
# arcs, every figure within the tolerances of scripts/libcompare.tcl (times 1 % or 0.5 ps, others 1 %).
source $env(REPO)/tests/lib.tcl
kit::require mosmodels spiceinit
source $repo/scripts/libcompare.tcl
foreach corner [dict keys $kit::corners] {
    set name vireo_link_$corner.lib
    if {![file exists $repo/lib/$name]} { fail "lib/$name not committed"; continue }
    set d [lib::compare $repo/lib/$name [built lib/$name]]
    check {$lib::counted > 0} "$name: no figures compared"
    foreach x [lrange $d 0 19] { fail "$name: $x" }
    puts "$name: [llength $d] difference(s) in $lib::counted figures"
}
finish
