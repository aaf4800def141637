# The characterizer's time step is converged: the characterization rerun with every step halved
# (scripts/characterize.tcl -stepscale 0.5) moves no Liberty figure (table entry, pin capacitance and
# its ranges, leakage) by more than 0.5 % from the build's.  The comparison is lib::compare at 0.5 %
# with no absolute floor; it must fail on a copy of the build's Liberty with one delay moved by
# 0.55 % either way, and pass at 0.45 %.
# The CMOS cells are rerun whole.  A current-mode cell's table points carry 76-100 devices a copy and
# a line's settling tail (the whole drivers would cost some 15 CPU-minutes more), so each current-mode
# cell is rerun at its fastest and slowest input slew, every load, at every corner: the rows where
# the time deck's step is set by the fastest output edges (s0) and where the ramp's vertices and the
# window matter most (last): its delays, transitions and energies within 0.5 % (energies: or 0.1 fJ,
# a driver's cross zero as the load grows).
source $env(REPO)/tests/lib.tcl
kit::require mosmodels spiceinit
source $repo/scripts/libcompare.tcl
source $repo/scripts/characterize.tcl
set lef [built lib/vireo_link.lef]
set cms [cms_cells]
set cmos [lmap c [logic_cells] {expr {$c in $cms ? [continue] : $c}}]
# two ngspice runs at a time: the harness runs other tests beside this one
exec tclsh $repo/scripts/characterize.tcl -jobs [expr {min(2, [exec nproc])}] -out [pwd]/char -stepscale 0.5 -cells $cmos >@ stdout
# the Liberty writer wants every logic cell: the current-mode ones from the build, compared below
foreach corner [dict keys $kit::corners] { foreach c $cms { file copy -force [built char/$corner/$c.tcl] char/$corner/ } }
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
# the current-mode cells' two rows, halved step, against the build's characterization: the
# characterizer's own jobs for those rows (and the static currents), two at a time
set char::stepscale 0.5
set J {}
foreach corner [dict keys $kit::corners] {
    foreach c $cms {
        set last [expr {[llength [dict get $kit::char slews]] - 1}]
        foreach j [char::jobs $c $corner [pwd]/rows] {
            if {[dict get $j kind] eq "leak" || [lindex [dict get $j key] 4] in [list 0 $last]} { lappend J $j }
        }
    }
}
set done [char::schedule $J [expr {min(2, [exec nproc])}]]
set n 0
foreach corner [dict keys $kit::corners] {
    set vdd [lindex [dict get $kit::corners $corner] 1]
    foreach c $cms {
        set f [open [built char/$corner/$c.tcl]]; set d [join [lsearch -all -inline -not -regexp [split [read $f] \n] {^#}] \n]; close $f
        set arc [lindex [char::arcs [char::func $c]] 0]
        set a [lindex [dict get $d arcs] 0]
        set S [dict get $d slews]; set L [dict get $d loads]
        # static currents {supply ground} of the states an edge ends in (input 1 after a rise)
        set fn [char::func $c]
        set m [dict get $done [list $c $corner leak]]
        foreach st [char::states $fn] k [lsearch -all [char::states $fn] *] {
            set ist([dict get $st [dict get $arc from]]) [list [expr {-[dict get $m i(vdd$k)]}] [dict get $m i(vss$k)]]
        }
        foreach i [list 0 [expr {[llength $S] - 1}]] {
            foreach k [lsearch -all $L *] {
                set r [char::pointdone $done [list $c $corner [dict get $arc from] [dict get $arc to] $i $k]]
                foreach e {r f} {
                    set x [dict get $r $e]; set oe [dict get $x out]
                    set en [char::energy $x $vdd $ist([expr {$e eq "r"}])]
                    foreach {t v floor} [list cell_$oe [dict get $x delay] 0 ${oe}_transition [dict get $x trans] 0 ${oe}_power $en 0.0001] {
                        set tab [lindex [dict get $a $t] $i $k]
                        incr n
                        if {abs($tab - $v) > 0.005 * abs($v) + $floor} { fail [format "%s %s %s s%d l%d: build %.6g, halved step %.6g (%+.2f %%)" $c $corner $t $i $k $tab $v [expr {100.0 * ($tab - $v) / $v}]] }
                    }
                }
            }
            puts "$corner $c slew $i: rerun with the halved step"
        }
    }
}
puts "current-mode cells: $n figures compared at the halved step"
check {$n > 0} "no current-mode figure compared"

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
