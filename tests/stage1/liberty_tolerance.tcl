# needs: none
# The regeneration check's tolerances (lib::compare, as liberty_regen.tcl uses it) at their limits:
# times 1 % or 0.5 ps, whichever is larger; every other figure 1 %.  On copies of the committed
# typical Liberty with one figure moved, a move just past the limit must be caught on either side
# and one just inside must not:
# - a delay of about 0.1 ns (1 % = 1 ps rules): x 1.011 and x 0.989 caught, x 1.009 and x 0.991 not,
#   and halved, caught;
# - the smallest delay, about 0.02 ns (0.5 ps rules): +-0.55 ps caught, +-0.45 ps not;
# - a pin capacitance (1 %): x 1.011 and x 0.989 caught, x 1.009 and x 0.991 not.
source $env(REPO)/tests/lib.tcl
kit::require mosmodels spiceinit
source $repo/scripts/libcompare.tcl
set typ [lindex [dict keys $kit::corners] 0]
set src $repo/lib/vireo_link_$typ.lib
if {![file exists $src]} { fail "lib/vireo_link_$typ.lib not committed"; finish }
set f [open $src]; set text [read $f]; close $f
set same [lib::compare $src $src]
check {![llength $same] && $lib::counted > 0} "the committed file differs from itself, or nothing was compared: $same"
# the first cell_rise table's rows
if {![regexp {cell_rise \(delay_\S+\) \{\s*index_1 \([^)]*\);\s*index_2 \([^)]*\);\s*values \(([^;]*)\);} $text -> rows]} {
    fail "no cell_rise table in $src"; finish
}
set vals [regexp -all -inline {[0-9.]+e?-?[0-9]*} $rows]
set small [lindex $vals 0]
set mid [lindex [lsort -real -command {apply {{a b} {expr {abs($a - 0.1) < abs($b - 0.1) ? -1 : 1}}}} $vals] 0]
regexp {\n\s*rise_capacitance : ([0-9.e-]+);} $text -> cap
puts "delay $mid ns, smallest delay $small ns, rise_capacitance $cap pF"
check {abs($mid - 0.1) < 0.03 && $small < 0.03} "no delays near 0.1 ns and 0.02 ns to try"
# one occurrence of `old' in the text replaced by `new'; the comparison's verdict
proc moved {what old new} {
    global text src
    set at [string first $old $text]
    if {$at < 0 || [string first $old $text [expr {$at + 1}]] >= 0} { fail "$what: `$old' is not found once"; return none }
    set f [open moved.lib w]; puts -nonewline $f [string replace $text $at [expr {$at + [string length $old] - 1}] $new]; close $f
    set d [lib::compare $src moved.lib]
    if {[llength $d] > 1} { fail "$what: more than one difference: $d" }
    return [expr {[llength $d] ? "caught" : "passed"}]
}
set cases {}
foreach k {1.011 0.989 1.009 0.991 0.5} { lappend cases delay $mid [format %.6g [expr {$mid * $k}]] [expr {abs($k - 1) > 0.01 ? "caught" : "passed"}] }
foreach d {0.00055 -0.00055 0.00045 -0.00045} { lappend cases "small delay" $small [format %.6g [expr {$small + $d}]] [expr {abs($d) > 0.0005 ? "caught" : "passed"}] }
foreach k {1.011 0.989 1.009 0.991} { lappend cases capacitance "rise_capacitance : $cap;" "rise_capacitance : [format %.6g [expr {$cap * $k}]];" [expr {abs($k - 1) > 0.01 ? "caught" : "passed"}] }
foreach {what old new want} $cases {
    # delays are replaced as table entries (followed by a comma or a quote)
    if {$what ne "capacitance"} {
        set sep [expr {[string first "$old," $rows] >= 0 ? "," : "\""}]
        set old "$old$sep"; set new "$new$sep"
        if {[string first " $old" $text] >= 0} { set old " $old"; set new " $new" } else { set old "\"$old"; set new "\"$new" }
    }
    set got [moved $what $old $new]
    puts "$what: [string trim $old { ,;"}] -> [string trim $new { ,;"}]: $got"
    check {$got eq $want} "$what [string trim $old { ,;"}] -> [string trim $new { ,;"}]: $got, expected $want"
}
finish
