# needs: none
# A subcircuit's ports are read as SPICE reads them, by every reader the project has: the flow's
# (scripts/spice.tcl: LVS's port-order check, extraction, characterization, funcsim, the link bench,
# and the tests that hold port orders) and the independent benches' own (tests/bench.tcl,
# tests/linkcheck.tcl).  On made-up netlists, each reader must give the ports SPICE gives: one line;
# a `+' continuation (after a comment line and a blank line); the keyword and the name in another
# case; ports ending at `params:' or at a name=value; the named subcircuit among several; and the
# case c-cdl-continuation (vl_rx_1's CDL with its .subckt line split, tests/fixtures) read as the
# unsplit file, while the same split with Y and A first reads Y A.  The test helpers that plant a
# port-order fault or a legal split (tests/lib.tcl: with_ports, split_ports) must give the ports they
# are asked for on every form, and leave every other line as it was.  A netlist without the subcircuit
# is an error, never an empty list read as ports.
source $env(REPO)/tests/lib.tcl
source $repo/tests/bench.tcl
source $repo/tests/linkcheck.tcl
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
set readers {
    scripts/spice.tcl {apply {{t n} { spice::ports $t $n }}}
    tests/bench.tcl {apply {{t n} { bench::subckt_ports $t $n }}}
    tests/linkcheck.tcl {apply {{t n} { lassign [lc::subckt $t] name p; if {![string equal -nocase $name $n]} { error "first subcircuit $name, not $n" }; return $p }}}
}
set rx [slurp $repo/cells/vl_rx_1/vl_rx_1.cdl]
set cont [patch_split $repo/tests/fixtures/c-cdl-continuation/continuation.patch vl_rx_1 $rx]
# (the patch itself, done by content, gives the same text where today's CDL is in its one-line form)
if {![catch {patch_by_content $repo/tests/fixtures/c-cdl-continuation/continuation.patch cells/vl_rx_1/vl_rx_1.cdl $rx} byc]} {
    check {$byc eq $cont} "c-cdl-continuation: patch_split differs from the patch done by content"
}
set contswap [string map {".SUBCKT vl_rx_1 A Y\n" ".SUBCKT vl_rx_1 Y A\n"} $cont]
check {$contswap ne $cont} "the swapped continuation case did not change the text"
set cases [list \
    "one line" ".SUBCKT c A Y VDD VSS\nM1 Y A VSS VSS n\n.ENDS\n" c {A Y VDD VSS} \
    "a continuation after a comment and a blank line" ".SUBCKT c A Y\n* the supplies\n\n+ VDD VSS\n.ENDS\n" c {A Y VDD VSS} \
    "continued over three lines" ".subckt c A\n+ Y\n+VDD\n+ VSS\n.ends\n" c {A Y VDD VSS} \
    "keyword and name in another case" ".subckt C a y vdd vss\n.ends\n" c {a y vdd vss} \
    "ports up to params:" ".SUBCKT c A Y VDD VSS params: w=1u\n.ENDS\n" c {A Y VDD VSS} \
    "ports up to a name=value, on a continuation" ".SUBCKT c A Y\n+ VDD VSS w=1u l=0.13u\n.ENDS\n" c {A Y VDD VSS} \
    "c-cdl-continuation" $cont vl_rx_1 {A Y VDD VSS} \
    "c-cdl-continuation, Y and A first" $contswap vl_rx_1 {Y A VDD VSS}]
foreach {rname r} $readers {
    foreach {what text name want} $cases {
        set rc [catch {{*}$r $text $name} got]
        check {!$rc && $got eq $want} "$rname, $what: [expr {$rc ? "error: $got" : "read `$got'"}], SPICE reads `$want'"
    }
    puts "$rname: [expr {[llength $cases] / 4}] netlists read as SPICE reads them"
    # the named subcircuit among several (the independent benches read the first: each of their netlists
    # holds one)
    if {$rname eq "scripts/spice.tcl"} {
        set got [{*}$r ".SUBCKT a X Y\n.ENDS\n.SUBCKT b P\n+ Q\n.ENDS\n" b]
        check {$got eq {P Q}} "$rname: the second of two subcircuits read `$got'"
    }
    set rc [catch {{*}$r "* nothing\nR1 a b 1\n" c} got]
    check {$rc} "$rname: a netlist without the subcircuit read `$got'"
}
# the helpers, on the one-line form and on the split form
foreach {form t} [list "one line" $rx "continued" $cont] {
    foreach q [list {Y A VDD VSS} {A Y VSS VDD}] {
        set w [with_ports $t vl_rx_1 $q]
        check {[spice::ports $w vl_rx_1] eq $q} "with_ports on the $form form: read [spice::ports $w vl_rx_1], asked for $q"
        set body {apply {{t} { lmap l [split $t \n] { if {[regexp -nocase {^\.subckt|^\+} $l]} continue; set l } }}}
        check {[{*}$body $w] eq [{*}$body $t]} "with_ports on the $form form changed lines outside the statement"
    }
    for {set k 0} {$k <= 4} {incr k} {
        set s [split_ports $t vl_rx_1 $k]
        check {[spice::ports $s vl_rx_1] eq {A Y VDD VSS}} "split_ports $k on the $form form: read [spice::ports $s vl_rx_1]"
    }
    puts "with_ports and split_ports on the $form form: the ports asked for"
}
check {[patch_swap $repo/tests/fixtures/c-lvs-port-order/swap.patch vl_rx_1] eq {A Y}} "c-lvs-port-order: the patch's exchange read as [patch_swap $repo/tests/fixtures/c-lvs-port-order/swap.patch vl_rx_1]"
check {[catch {patch_swap $repo/tests/fixtures/c-cdl-continuation/continuation.patch vl_rx_1}]} "c-cdl-continuation read as an exchange of ports"
finish
