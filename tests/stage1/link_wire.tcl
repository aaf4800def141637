# needs: none
# The reference wire from the kit's own files (link/wire.tcl) against LINK-SPEC.md's figures
# (tech/wire.tcl spec), each within 2 %: r at 25 C, its temperature coefficient, r at 125 C, c.
# The comparison at its limit: a figure 2.1 % off either way must fail, 1.9 % off must pass.
source $env(REPO)/tests/lib.tcl
kit::require mosmodels
source $repo/link/wire.tcl
set spec $wire::spec
set r25 [dict get $spec r]; set tc [dict get $spec tc1]
foreach {what ours theirs} [list \
    "r at 25 C (ohm/um)" [wire::r 25] $r25 \
    "TC1 (1/K)" [wire::tc1] $tc \
    "r at 125 C (ohm/um)" [wire::r 125] [expr {$r25 * (1 + $tc * 100)}] \
    "c (fF/um)" [wire::c] [dict get $spec c]] {
    puts [format "%-20s kit %.5g, LINK-SPEC %.5g (%+.2f %%)" $what $ours $theirs [expr {100 * ($ours - $theirs) / $theirs}]]
    check {[wire::agrees $ours $theirs]} "$what: the kit's $ours against LINK-SPEC's $theirs, more than 2 % apart"
}
foreach {what at line} [wire::from] { puts "  $what from $at: $line" }
foreach {k want} {1.021 0 0.979 0 1.019 1 0.981 1} {
    set got [wire::agrees [expr {0.265 * $k}] 0.265]
    puts "c = 0.265 x $k: [expr {$got ? "agrees" : "disagrees"}]"
    check {$got == $want} "c = 0.265 x $k: [expr {$got ? "agrees" : "disagrees"}] with 0.265 at 2 %, expected the other"
}
finish
