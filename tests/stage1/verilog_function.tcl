# needs: views
# Every Verilog view compiles in Icarus (with its specify blocks: -gspecify), and each logic cell's
# module, simulated over every input vector, gives the truth table of the committed typical Liberty's
# `function' (evaluated by the bench's Liberty reader, tests/bench.tcl, apart from the Verilog):
# lib/vireo_link.v (committed), build/lib/vireo_link.v (regenerated), and each cells/<c>/<c>.v.  Damage,
# on copies of the committed view: a semicolon dropped must fail to compile; an inverted function (~A
# to A) must fail the table.
source $env(REPO)/tests/lib.tcl
kit::require mosmodels spiceinit
source $repo/scripts/libcompare.tcl
# the Liberty function's value: the bench's reader of Liberty expressions
source $repo/tests/bench.tcl
if {[catch {exec which iverilog}]} { fail "iverilog not found"; finish }
set T [lib::read $repo/lib/vireo_link_[lindex [dict keys $kit::corners] 0].lib]
# cell -> {inputs outputs {out function ...}} for cells with a function
set cells {}
foreach c [lib::cells $T] {
    set in {}; set out {}; set fn {}
    foreach p [lib::groups [lib::cell $T $c] pin] {
        set ch [lindex $p 3]
        if {[lib::attr $ch direction] eq "input"} { lappend in [lindex $p 2] } else {
            lappend out [lindex $p 2]; lappend fn [lindex $p 2] [lib::attr $ch function]
        }
    }
    if {[llength $out]} { dict set cells $c [list $in $out $fn] }
}
check {[dict size $cells] > 0} "no cell with a function in the Liberty"
# compile one Verilog file with a testbench over every cell's vectors; returns {rc messages}
proc simulate {vfile tag} {
    global cells
    set tb [open $tag.tb.v w]
    puts $tb "`timescale 1ns/1ps\nmodule tb;"
    set body {}
    dict for {c d} $cells {
        lassign $d in out
        foreach p $in { puts $tb "  reg ${c}_$p;" }
        foreach p $out { puts $tb "  wire ${c}_$p;" }
        puts $tb "  $c u_$c ([join [lmap p [concat $in $out] {string cat ".$p\(${c}_$p\)"}] {, }]);"
        for {set k 0} {$k < (1 << [llength $in])} {incr k} {
            set set {}
            foreach p $in i [lsearch -all $in *] { lappend set "${c}_$p = [expr {($k >> $i) & 1}];" }
            lappend body "    [join $set { }] #10;"
            foreach p $out { lappend body "    \$display(\"$c $k $p %b\", ${c}_$p);" }
        }
    }
    puts $tb "  initial begin\n[join $body \n]\n    \$finish;\n  end\nendmodule"
    close $tb
    if {[catch {exec iverilog -g2005 -gspecify -o $tag.vvp $vfile $tag.tb.v 2>@1} msg]} { return [list 1 $msg] }
    set got [exec vvp -n $tag.vvp]
    set bad {}
    dict for {c d} $cells {
        lassign $d in out fn
        for {set k 0} {$k < (1 << [llength $in])} {incr k} {
            set vals {}
            foreach p $in i [lsearch -all $in *] { dict set vals $p [expr {($k >> $i) & 1}] }
            foreach p $out {
                set want [bench::fval [dict get $fn $p] $vals]
                if {![regexp -line "^$c $k $p (\\S+)\$" $got -> v]} { lappend bad "$c: no output $p at vector $k"; continue }
                if {$v ne $want} { lappend bad "$c $p at [join [lmap {n x} $vals {string cat $n=$x}] { }]: Verilog $v, Liberty `[dict get $fn $p]' $want" }
            }
        }
    }
    return [list [expr {[llength $bad] ? 2 : 0}] [join $bad \n]]
}
set views [list lib $repo/lib/vireo_link.v build [built lib/vireo_link.v]]
foreach c [dict keys $cells] { lappend views $c.v $repo/cells/$c/$c.v }
foreach {tag v} $views {
    if {[string match *.v $tag]} {
        # a cell's own function: only that cell in the testbench
        set all $cells; set cells [dict create [file rootname $tag] [dict get $all [file rootname $tag]]]
        lassign [simulate $v $tag] rc msg
        set cells $all
    } else {
        lassign [simulate $v $tag] rc msg
    }
    puts "$tag ([file tail $v]): [expr {$rc == 0 ? "compiles, truth tables match" : $msg}]"
    check {$rc == 0} "$tag: $msg"
}
# damage: the same checks must fail on a broken copy of the committed view
set f [open $repo/lib/vireo_link.v]; set text [read $f]; close $f
foreach {tag from to want} [list syntax "endspecify" "endspecify\n  wire x" 1 inverted "assign Y = ~A;" "assign Y = A;" 2] {
    check {[string first $from $text] >= 0} "$tag: `$from' not in lib/vireo_link.v"
    set f [open $tag.v w]; puts -nonewline $f [string map [list $from $to] $text]; close $f
    lassign [simulate $tag.v $tag] rc msg
    puts "damage $tag: [expr {$rc == 1 ? "does not compile" : $rc == 2 ? "truth table differs" : "passed"}]: [lindex [split $msg \n] 0]"
    check {$rc == $want} "damage $tag was not caught as [expr {$want == 1 ? {a compile error} : {a truth-table mismatch}}]"
}
finish
