# needs: none
# The bench's pin capacitance (the kit's definition: per input edge, the charge into the pin from the
# start of its edge to its 50 % crossing, over VDD/2; averaged over the slew x load table, the range
# its min and max) run on the kit's own sg13g2_inv_1 must give the kit's typical Liberty figures for
# pin A: capacitance, rise/fall_capacitance and both ends of both ranges, within 5 %.  The schematic
# comes from the kit's CDL (M cards as X: the kit's devices are subcircuits); the grid and thresholds
# from the kit's Liberty.  5 %: the kit characterized its own netlist with its own tool, the bare
# schematic here reads 2-4 % low; a factor 2, swapped range ends (20 % apart) or the whole-edge
# definition the library used before (a third higher on vl_inv_1) are far outside.
source $env(REPO)/tests/lib.tcl
kit::require mosmodels spiceinit sclib_typ sccdl
source $repo/tests/bench.tcl
set tol 0.05
set kcell sg13g2_inv_1
set K [lib::read [kit::path sclib_typ]]
dict for {n v} $kit::corners { if {[lindex $v 0] eq "mos_tt"} { set corner $n } }
lassign [dict get $kit::corners $corner] - vdd temp
check {abs([lib::attr [lib::library $K] nom_voltage] - $vdd) < 1e-6 && abs([lib::attr [lib::library $K] nom_temperature] - $temp) < 1e-6} \
    "the kit's typical Liberty is not at $corner"

# the schematic, from the CDL
set f [open [kit::path sccdl]]; set cdl [split [read $f] \n]; close $f
set on 0; set sp {}
foreach l $cdl {
    if {[regexp "^\\.SUBCKT\\s+$kcell\\s" $l]} { set on 1 }
    if {$on} { lappend sp [regsub {^M} $l XM] }
    if {$on && [regexp {^\.ENDS} $l]} break
}
if {!$on} { fail "$kcell not in the kit's CDL"; finish }
set f [open $kcell.spice w]; puts $f "* $kcell from [kit::path sccdl], M cards as X\n[join $sp \n]"; close $f
set name $kcell; set ports [bench::subckt_ports [join $sp \n] $kcell]
set net [dict create file [file normalize $kcell.spice] name $name ports $ports]

set th [bench::thresholds $K]
set arc [lib::arc $K $kcell Y A]
lassign [dict get $arc cell_rise] S L
set t0 [clock milliseconds]
lassign [bench::pincaps $net $corner [pwd]/sim A {} Y $S $L $th [lsearch -all $S *]] pc
puts "simulated [llength $S] x [llength $L] points, both edges, in [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]] s"

set pin [lib::pin $K $kcell A]
set n 0
proc cmp {what kit sim} {
    global tol n
    incr n
    set d [expr {($sim - $kit) / $kit}]
    puts [format "%-4s %s: kit %.5g pF, simulated %.5g pF (%+.1f %%)" [expr {abs($d) <= $tol ? "ok" : "FAIL"}] $what $kit $sim [expr {100 * $d}]]
    check {abs($d) <= $tol} "$what: kit $kit, simulated $sim"
}
set means {}
foreach e {rise fall} {
    set v [dict values [dict get $pc $e]]
    set m [expr {[tcl::mathop::+ {*}$v] / [llength $v]}]
    lappend means $m
    cmp ${e}_capacitance [lib::attr $pin ${e}_capacitance] $m
    lassign [lib::nums [lib::attr $pin ${e}_capacitance_range]] lo hi
    cmp "${e}_capacitance_range min" $lo [tcl::mathfunc::min {*}$v]
    cmp "${e}_capacitance_range max" $hi [tcl::mathfunc::max {*}$v]
}
cmp capacitance [lib::attr $pin capacitance] [expr {([lindex $means 0] + [lindex $means 1]) / 2.0}]
check {$n == 7} "only $n comparisons"
finish
