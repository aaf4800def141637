# The characterizer's time step is converged: the whole characterization rerun with every step
# halved (scripts/characterize.tcl -stepscale 0.5) moves no Liberty figure (table entry, pin
# capacitance and its ranges, leakage) by more than 0.5 % from the build's.  The comparison is
# lib::compare at 0.5 % with no absolute floor; it must fail on a copy of the build's Liberty with
# one delay moved by 0.55 % either way, and pass at 0.45 %.
source $env(REPO)/tests/lib.tcl
kit::require mosmodels spiceinit
source $repo/scripts/libcompare.tcl
set lef [built lib/vireo_link.lef]
# two ngspice runs at a time: the harness runs other tests beside this one
exec tclsh $repo/scripts/characterize.tcl -jobs [expr {min(2, [exec nproc])}] -out [pwd]/char -stepscale 0.5 >@ stdout
exec tclsh $repo/scripts/liberty.tcl -char [pwd]/char -lef $lef -out [pwd]/lib >@ stdout
set lib::rel 0.005
set lib::abs_time 0
foreach corner [dict keys $kit::corners] {
    set name vireo_link_$corner.lib
    set d [lib::compare [built lib/$name] lib/$name]
    check {$lib::counted > 0} "$name: no figures compared"
    foreach x [lrange $d 0 9] { fail "$name: halved step: $x" }
    puts "$name: halving the time step: [llength $d] figure(s) of $lib::counted moved by more than 0.5 %"
}
# the comparison at its limit: one cell_rise value scaled
set src [built lib/vireo_link_[lindex [dict keys $kit::corners] 0].lib]
set f [open $src]; set text [read $f]; close $f
if {![regexp {cell_rise \(delay_\S+\) \{\s*index_1 \([^)]*\);\s*index_2 \([^)]*\);\s*values \( \\\s*"([0-9.e-]+),} $text -> v]} {
    fail "no cell_rise value found in $src"; finish
}
foreach {k want} {1.0055 differ 0.9945 differ 1.0045 same 0.9955 same} {
    set f [open scaled.lib w]; puts -nonewline $f [string map [list "\"$v," "\"[expr {$v * $k}],"] $text]; close $f
    set d [lib::compare $src scaled.lib]
    set got [expr {[llength $d] ? "differ" : "same"}]
    puts "cell_rise $v x $k: $got"
    check {$got eq $want && [llength $d] <= 1} "cell_rise $v x $k: $got at 0.5 %, expected $want"
}
finish
