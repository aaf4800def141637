# The regeneration check must catch a wrong figure: a copy of the committed typical Liberty with one
# delay halved (vl_inv_1, first cell_rise table, row 3, 4th value) must differ under lib::compare, the very
# comparison liberty_regen.tcl uses; the undamaged copy must not.
source $env(REPO)/tests/lib.tcl
kit::require mosmodels spiceinit
source $repo/scripts/libcompare.tcl
set typ [lindex [dict keys $kit::corners] 0]
set src $repo/lib/vireo_link_$typ.lib
if {![file exists $src]} { fail "lib/vireo_link_$typ.lib not committed"; finish }
set f [open $src]; set lines [split [read $f] \n]; close $f
set i [lsearch -regexp $lines {^\s*cell_rise\s*\(}]
set i [lsearch -start $i -regexp $lines {^\s*values\s*\(}]
incr i 3
set row [lindex $lines $i]
if {$i < 3 || ![regexp {^(\s*")([^"]*)(".*)$} $row -> pre nums post]} { fail "no cell_rise values row found"; finish }
set v [split $nums ,]
set old [string trim [lindex $v 3]]
lset v 3 " [expr {$old / 2.0}]"
lset lines $i "$pre[join $v ,]$post"
set f [open damaged.lib w]; puts -nonewline $f [join $lines \n]; close $f
puts "halved cell_rise $old -> [expr {$old / 2.0}]"
set same [lib::compare $src $src]
check {![llength $same] && $lib::counted > 0} "the committed file differs from itself: $same"
set d [lib::compare $src damaged.lib]
check {[llength $d] == 1 && [string match *cell_rise* [lindex $d 0]]} "damage not caught as one cell_rise difference: $d"
puts "caught: [string range [lindex $d 0] 0 120]..."
finish
