# needs: none
# The Verilog view's delays as a simulator reads them: Icarus Verilog (iverilog -gspecify, vvp) runs a
# testbench of this test (timescale 1ns/1fs) that steps every input of every cell module up and down and
# times each output's answer; each answer must be the typical Liberty's cell_rise (the output rose) or
# cell_fall (it fell) at the point kit::char `specify' names, read by the tests' own Liberty reader
# (tests/libread.tcl) in the Liberty's own time_unit, within half a picosecond (the file prints its
# delays in ns to 1 ps), and its direction the one the arc's timing_sense gives.  So the unit the file
# declares (its `timescale) and both edges are held; and what the file says of them: its header's table
# point is kit::char's, each specify block's note of its slew and load the Liberty's at that point.
# For lib/vireo_link.v (committed) and for what the
# writer (scripts/verilog.tcl) makes of the committed Liberty now (verilog_delays holds the build's
# regenerated view to the committed one).
# Damage that must fail (each on a copy): the case c-verilog-timescale (tests/fixtures/
# c-verilog-timescale: the writer's timescale 1ps/1ps, done to a copy of scripts/verilog.tcl, which then
# writes the view); a timescale of 10ns; no timescale; one delay doubled; one cell's rise and fall
# swapped; a specify line dropped; a note naming another load; the header naming another point; a
# semicolon dropped (no compile); iverilog missing; the file missing.
# The limit, one delay alone under a precision of 1 fs: 0.55 ps off either way fails, 0.45 ps passes.
source $env(REPO)/tests/lib.tcl
source $repo/tests/libread.tcl
dict for {n v} $kit::corners { if {[lindex $v 0] eq "mos_tt"} { set corner $n } }
set lib $repo/lib/vireo_link_$corner.lib
lassign [dict get $kit::char specify] si li
set tol 0.0005
proc slurp {p} { set f [open $p]; set t [read $f]; close $f; return $t }

# --- the Liberty's arcs at the specify point: list of {cell in out sense rise fall} (ns) ----------------------
proc arcs {libfile} {
    global si li
    set t [slurp $libfile]
    if {![regexp {time_unit\s*:\s*"(\d+(?:\.\d+)?)(ns|ps|fs|us)"} $t -> k u]} { error "$libfile: no time_unit" }
    set ns [expr {$k * [dict get {us 1e3 ns 1.0 ps 1e-3 fs 1e-6} $u]}]
    set A {}
    foreach cg [lr::groups $t cell] {
        lassign $cg c ct
        foreach pg [lr::groups $ct pin] {
            lassign $pg p pt
            if {[catch {lr::attr $pt direction} dir] || [string trim $dir \"] ne "output"} continue
            foreach tg [lr::groups $pt timing] {
                set g [lindex $tg 1]
                set rel [lr::attr $g related_pin]; set sense [lr::attr $g timing_sense]
                set v {}
                foreach k {cell_rise cell_fall} {
                    lassign [lr::table "timing () \u007b$g\u007d" $rel $k] i1 i2 rows
                    lappend v [expr {$ns * [lindex $rows $si $li]}]
                }
                lappend A [list $c $rel $p $sense {*}$v [lindex $i1 $si] [lindex $i2 $li]]
            }
        }
    }
    if {![llength $A]} { error "$libfile: no timing arcs" }
    return $A
}

# --- the simulation: dict {cell in out edge} -> {delay ns, output value}, edge 1 (input rose) or 0 ---------------
proc modules {vtext} {
    set M {}
    foreach {- m ports} [regexp -all -inline {module\s+(\w+)\s*\(([^)]*)\)\s*;} $vtext] {
        set in {}; set out {}
        foreach p [split $ports ,] {
            if {[regexp {input\s+(\w+)} $p -> x]} { lappend in $x } elseif {[regexp {output\s+(\w+)} $p -> x]} { lappend out $x }
        }
        if {[llength $in] && [llength $out]} { dict set M $m [list $in $out] }
    }
    return $M
}
proc simulate {vfile tag} {
    if {![file exists $vfile]} { error "$vfile missing" }
    if {[catch {exec which iverilog} e] || [catch {exec which vvp}]} { error "iverilog or vvp not found on PATH" }
    set M [modules [slurp $vfile]]
    if {![dict size $M]} { error "$vfile: no cell module with an input and an output" }
    set tb {"`timescale 1ns/1fs" "module tb;"}
    set steps {}
    dict for {c io} $M {
        lassign $io in out
        set conn {}
        foreach p $in { lappend tb "  reg ${c}_$p = 1'b0;"; lappend conn ".$p\(${c}_$p\)" }
        foreach p $out {
            lappend tb "  wire ${c}_$p;"; lappend conn ".$p\(${c}_$p\)"
            lappend tb "  always @(${c}_$p) \$display(\"EV $c out $p %b %.6f\", ${c}_$p, \$realtime);"
        }
        lappend tb "  $c u_$c ([join $conn {, }]);"
        foreach p $in {
            foreach v {1 0} { lappend steps "    #20 ${c}_$p = 1'b$v; \$display(\"EV $c in $p $v %.6f\", \$realtime);" }
        }
    }
    lappend tb "  initial begin" {*}$steps "    #20 \$finish;" "  end" "endmodule"
    set f [open $tag.tb.v w]; puts $f [join $tb \n]; close $f
    if {[catch {exec iverilog -gspecify -o $tag.vvp $vfile $tag.tb.v 2>@1} e]} { error "iverilog: $e" }
    if {[catch {exec vvp -n $tag.vvp} log]} { error "vvp: $log" }
    # each input step, the first answer of the same cell's outputs before the next step
    set R {}; set last ""
    foreach l [split $log \n] {
        if {![regexp {^EV (\w+) (in|out) (\w+) ([01xz]) ([0-9.]+)$} $l -> c kind p v t]} continue
        if {$kind eq "in"} { set last [list $c $p $v $t]; continue }
        if {$last eq "" || [lindex $last 0] ne $c} continue
        lassign $last - ip iv it
        set key [list $c $ip $p $iv]
        if {![dict exists $R $key]} { dict set R $key [list [expr {$t - $it}] $v] }
    }
    return [list $M $R]
}

# --- the judge: faults of a simulated view against the Liberty's arcs ---------------------------------------------
proc judge {A sim} {
    global tol
    lassign $sim M R
    set E {}
    foreach a $A {
        lassign $a c in out sense rise fall
        if {![dict exists $M $c]} { lappend E "$c: no module with ports"; continue }
        foreach e {1 0} {
            set key [list $c $in $out $e]
            set what "$c ($in [expr {$e ? "rise" : "fall"}] => $out)"
            if {![dict exists $R $key]} { lappend E "$what: no answer within 20 ns"; continue }
            lassign [dict get $R $key] d v
            if {$v ni {0 1}} { lappend E "$what: the output went to $v"; continue }
            set want [expr {$sense eq "positive_unate" ? $e : $sense eq "negative_unate" ? !$e : $v}]
            if {$v != $want} { lappend E "$what: the output [expr {$v ? "rose" : "fell"}], the Liberty's $sense arc says otherwise"; continue }
            set lib [expr {$v ? $rise : $fall}]
            if {abs($d - $lib) > $tol + 1e-9} { lappend E [format "%s: the model answers in %.6f ns, the Liberty's %s is %.6f ns" $what $d [expr {$v ? "cell_rise" : "cell_fall"}] $lib] }
        }
    }
    return $E
}
# what the file says of its delays: the header's table point, each specify block's slew and load
proc notes {A vtext} {
    global si li
    set E {}
    if {![regexp {input slew index (\d+) and load index (\d+) \(0-based\)} $vtext -> a b] || $a != $si || $b != $li} {
        lappend E "the header does not name the point kit::char specify gives (slew index $si, load index $li)"
    }
    foreach a $A {
        lassign $a c in out - - - s l
        if {![regexp "module $c \\(.*?endmodule" $vtext m]} { lappend E "$c: no module"; continue }
        if {![regexp "// $in -> $out at input slew (\\S+) ns, load (\\S+) pF" $m -> ms ml]} { lappend E "$c ($in => $out): no note of its slew and load"; continue }
        foreach {what x y} [list slew $ms $s load $ml $l] {
            if {![string is double -strict $x] || abs($x - $y) > 1e-5 * abs($y)} { lappend E "$c ($in => $out): the note's $what $x, the Liberty's point $y" }
        }
    }
    return $E
}
proc verdict {what vfile want {tag ""}} {
    global A
    if {$tag eq ""} { set tag [regsub -all {\W+} $what _] }
    if {[catch {concat [judge $A [simulate $vfile $tag]] [notes $A [slurp $vfile]]} E]} { set E [list "the check could not run: $E"] }
    if {$want eq ""} { check {![llength $E]} "$what: [join $E {; }]" } else {
        check {[llength $E] && [llength [lsearch -all -not -regexp $E $want]] == 0} "$what: expected faults matching `$want' alone, got: [join $E {; }]"
    }
    puts "$what: [expr {[llength $E] ? [join $E {; }] : "every delay the Liberty's"}]"
    return $E
}

if {[catch {arcs $lib} A]} { fail "the Liberty: $A"; finish }
puts "[llength $A] arcs in [file tail $lib] at slew index $si, load index $li"
verdict "lib/vireo_link.v (committed)" $repo/lib/vireo_link.v ""
# the writer's view of the committed Liberty, made in a copy of the flow's scripts
file mkdir copy
foreach d {scripts tech cells} { file copy -force $repo/$d copy/ }
if {[catch {exec tclsh copy/scripts/verilog.tcl -lib $repo/lib -out [file normalize now.v]} e]} { fail "scripts/verilog.tcl on lib/: $e" } else {
    verdict "scripts/verilog.tcl's view of lib/ (made now)" now.v ""
}

# --- damage -------------------------------------------------------------------------------------------------
set v [slurp $repo/lib/vireo_link.v]
proc spit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h; return [file normalize $f] }
# c-verilog-timescale: the writer patched on a copy, run on the committed Liberty
set fx $repo/tests/fixtures/c-verilog-timescale/timescale.patch
if {[catch {patch_by_content $fx scripts/verilog.tcl [slurp copy/scripts/verilog.tcl]} pt]} { fail "c-verilog-timescale: $pt" } else {
    spit copy/scripts/verilog.tcl $pt
    if {[catch {exec tclsh copy/scripts/verilog.tcl -lib $repo/lib -out [file normalize ts.v]} e]} { fail "c-verilog-timescale: the patched writer failed: $e" } else {
        set E [verdict "c-verilog-timescale (the writer's timescale 1ps/1ps)" ts.v {the model answers in 0\.00[01]}]
        check {[llength $E] == 2 * [llength $A]} "c-verilog-timescale: [llength $E] faults, expected both edges of all [llength $A] arcs"
    }
}
verdict "timescale 10ns/1ps" [spit t10.v [string map {"`timescale 1ns/1ps" "`timescale 10ns/1ps"} $v]] {the model answers in|no answer}
verdict "no timescale" [spit t0.v [string map {"`timescale 1ns/1ps" ""} $v]] {the model answers in|no answer|could not run}
# vl_inv_1's specify line: (A => Y) = (rise, fall)
if {![regexp {\(A => Y\) = \(([0-9.]+), ([0-9.]+)\);} [lindex [regexp -inline {module vl_inv_1 .*?endmodule} $v] 0] line r f]} { fail "no specify line in vl_inv_1"; finish }
proc inv {v new} {
    # vl_inv_1's module with its specify numbers replaced
    regexp -indices {module vl_inv_1 .*?endmodule} $v m
    set body [string range $v {*}$m]
    regsub {\(A => Y\) = \([0-9.]+, [0-9.]+\);} $body "(A => Y) = ($new);" body
    string replace $v {*}$m $body
}
verdict "vl_inv_1's rise delay doubled" [spit x2.v [inv $v "[expr {2 * $r}], $f"]] {^vl_inv_1 \(A fall => Y\): the model answers}
verdict "vl_inv_1's rise and fall swapped" [spit sw.v [inv $v "$f, $r"]] {^vl_inv_1 \(A (rise|fall) => Y\): the model answers}
verdict "vl_inv_1's specify line dropped" [spit nosp.v [inv $v "0, 0"]] {^vl_inv_1 .*the model answers in 0\.000}
regexp -indices {module vl_inv_1 .*?endmodule} $v m
set nv [string replace $v {*}$m [regsub {(A -> Y at input slew \S+ ns, load )[0-9.e-]+} [string range $v {*}$m] {\10.05}]]
verdict "vl_inv_1's note names another load" [spit note.v $nv] {^vl_inv_1 \(A => Y\): the note's load 0\.05,}
verdict "the header names another point" [spit head.v [regsub {input slew index \d+} $v {input slew index 3}]] {^the header does not name}
verdict "a semicolon dropped" [spit semi.v [string map {"assign Y = ~A;" "assign Y = ~A"} $v]] {could not run: iverilog}
verdict "the file missing" [file normalize gone.v] {could not run: .*missing}
set path $env(PATH)
set env(PATH) /nonexistent
verdict "iverilog missing" $repo/lib/vireo_link.v {could not run: iverilog or vvp not found}
set env(PATH) $path
# the limit: vl_inv_1's fall (A rise) at the Liberty's value +- 0.55 / 0.45 ps, under 1 fs precision
set fs [string map {"`timescale 1ns/1ps" "`timescale 1ns/1fs"} $v]
set lf [lindex [lsearch -inline -index 0 $A vl_inv_1] 5]
foreach {k want} {0.00055 x -0.00055 x 0.00045 "" -0.00045 ""} {
    verdict "vl_inv_1's fall delay the Liberty's [format %+.5f $k] ns" [spit lim.v [inv $fs "$r, [format %.6f [expr {$lf + $k}]]"]] \
        [expr {$want eq "" ? "" : {^vl_inv_1 \(A rise => Y\): the model answers}}]
}
finish
