# needs: bench
# The bench must catch a wrong Liberty, and name the entry that is wrong.  For the first logic cell at
# every corner, and each current-mode cell at the first corner: measure once, then check damaged
# copies of the committed Liberty, each a small text edit (checked to have applied) of the committed
# file, which must itself pass.  A damage is caught when its copy fails, and every key it fails at
# belongs to the damaged entry.
# Then one value moved by 1.1 tolerances must fail at exactly its key, and by 0.9 must not fail.
# The measurements are liberty_bench's (build/bench/<corner>/<cell>.M, the Makefile's jobs): a
# current-mode cell's hold the points the damages use, {0 0} {0 e} {e e} {e-2 e-3} {2.5 3.5}
# (checked below); its line pin has no capacitance range, so a range written there is the damage.
source $env(REPO)/tests/lib.tcl
kit::require mosmodels spiceinit
source $repo/tests/bench.tcl
set first [lindex [dict keys $kit::corners] 0]
set plan [list [lindex [logic_cells] 0] [dict keys $kit::corners] $bench::points]
foreach c [cms_cells] { lappend plan $c [list $first] {{0 0} {0 e} {e e} {e-2 e-3} {2.5 3.5}} }
# the measured points of M: {slew-index load-index} as the bench names them
proc mpoints {M} { return [lsort -unique [lmap c [dict get $M timing] {dict get $c point}]] }

# --- text edits, inside one group of the Liberty text --------------------------------------------
# {start end} of the group whose header (e.g. "cell (vl_inv_1)") starts at or after `from'
proc span {text header {from 0}} {
    set i [string first "$header \{" $text $from]
    if {$i < 0} { error "no `$header \{'" }
    set depth 0
    for {set k [string first "\{" $text $i]} {$k < [string length $text]} {incr k} {
        switch -- [string index $text $k] {
            "\{" { incr depth }
            "\}" { if {[incr depth -1] == 0} { return [list $i $k] } }
        }
    }
    error "`$header': no closing brace"
}
# regsub -all inside a group; returns {text count}
proc edit {text header re sub {within ""}} {
    lassign [span $text $header] a b
    if {$within ne ""} { lassign [span $text $within $a] a b }
    set g [string range $text $a $b]
    set n [regsub -all $re $g $sub g]
    return [list [string replace $text $a $b $g] $n]
}
# the values matrix of the first table `name' in the cell: {text start end rows}; and writing it back
proc table {text cell name} {
    lassign [span $text "cell ($cell)"] a b
    set i [string first "$name (" $text $a]
    if {$i < 0 || $i > $b} { error "$cell: no $name table" }
    set v [string first "values (" $text $i]; set e [string first ");" $text $v]
    set rows [lmap r [regexp -all -inline {"[^"]*"} [string range $text $v $e]] {lib::nums [string trim $r \"]}]
    return [list $v $e $rows]
}
proc settable {text cell name rows} {
    lassign [table $text $cell $name] v e
    set body "values ( \\\n[join [lmap r $rows {string cat {            "} [join [lmap x $r {format %.6g $x}] {, }] {"}}] ", \\\n"] \\\n          )"
    return [string replace $text $v $e $body]
}
proc write {name text} { set f [open $name w]; puts -nonewline $f $text; close $f; return [file normalize $name] }
proc keys {F} { return [lsort -unique [lmap f $F {bench::key $f}]] }
proc fmt {x} { return [format %.6g $x] }
# the simulated figure of table `t' at point pt of the first arc, and the floor of its tolerance (a
# current-mode cell's energies: bench::static_floor of the static energy subtracted)
proc simfig {M from to pt t} {
    foreach c [dict get $M timing] {
        if {[dict get $c point] ne $pt || [dict get $c arc from] ne $from || [dict get $c arc to] ne $to} continue
        foreach ie {rise fall} {
            set x [dict get $c res $ie]
            foreach {n q} [list cell_[dict get $x out] delay [dict get $x out]_power energy] {
                set floor [expr {$q eq "energy" && [dict exists $M cms] ? $bench::static_floor * [dict get $x static] : 0}]
                if {$n eq $t} { return [list [dict get $c slew] [dict get $c load] [dict get $x $q] $floor] }
            }
        }
    }
    error "no $t at $pt"
}

foreach {cell corners points} $plan {
foreach corner $corners {
    puts "== $cell at $corner"
    set src $repo/lib/vireo_link_$corner.lib
    if {![file exists $src]} { fail "lib/vireo_link_$corner.lib not committed"; continue }
    set f [open [built bench/$corner/$cell.M]]; set M [read $f]; close $f
    set miss [lmap p $points {expr {$p in [mpoints $M] ? [continue] : $p}}]
    if {[llength $miss]} { fail "$cell at $corner: the bench did not measure the damage points $miss"; continue }
    set f [open $src]; set orig [read $f]; close $f
    # the arc damaged: the cell's first timing group (its tables are the first of each name in the cell)
    set tree [lib::read $src]
    foreach to [dict get $M info outputs] {
        set tg [lib::groups [lib::pin $tree $cell $to] timing]
        if {[llength $tg]} { set from [lib::attr [lindex $tg 0 3] related_pin]; break }
    }
    set out $to

    # the reference: the committed file, which the bench passes whole
    set ref $orig
    set base [bench::check $src $cell $corner $M]
    set B [keys $base]
    check {$bench::compared > 0} "$corner: nothing compared on the reference"
    check {![llength $B]} "$corner: the committed Liberty already fails the bench at: $B"
    # the bench's own rise capacitance of the damaged input (the mean over the table)
    set line [dict exists $M caps $from line]
    if {$line} { set rc [dict get $M caps $from line] } else {
        set v [dict values [dict get $M caps $from rise]]
        set rc [expr {[tcl::mathop::+ {*}$v] / [llength $v]}]
    }

    # --- damages: name, edited text, the entries it must be caught as -----------------------------
    set D {}
    # a delay table x2
    lassign [table $ref $cell cell_rise] - - rows
    dict set D "cell_rise x2" [list [settable $ref $cell cell_rise [lmap r $rows {lmap x $r {expr {2 * $x}}}]] {cell_rise}]
    # swapped tables: exchange the group names in the first timing (internal_power) group
    foreach {a b g} {cell_rise cell_fall timing rise_transition fall_transition timing rise_power fall_power internal_power} {
        lassign [edit $ref "cell ($cell)" "\\m($a|$b) \\(" {@\1@ (} "$g ()"] t n
        set t [string map [list @$a@ $b @$b@ $a] $t]
        if {$n != 2} { fail "$corner: $a/$b swap applied $n times (2 expected)"; continue }
        dict set D "$a swapped with $b" [list $t [list $a $b]]
    }
    # timing_sense flipped
    lassign [edit $ref "cell ($cell)" {timing_sense : (positive|negative)_unate;} {timing_sense : @\1@;} "timing ()"] t n
    set t [string map {@positive@ negative_unate @negative@ positive_unate} $t]
    if {$n != 1} { fail "$corner: timing_sense flip applied $n times" } else { dict set D "timing_sense flipped" [list $t {timing_sense}] }
    # function changed: the output's function negated
    lassign [edit $ref "cell ($cell)" {function : "([^"]*)";} {function : "!(\1)";} "pin ($out)"] t n
    if {$n != 1} { fail "$corner: function change applied $n times" } else { dict set D "function negated" [list $t {function}] }
    # per-state leakage values rotated (two states: swapped)
    lassign [span $ref "cell ($cell)"] ca cb
    set vals [regexp -all -inline {leakage_power \(\) \{[^\}]*value : ([^;]+);} [string range $ref $ca $cb]]
    set vals [lmap {- v} $vals {set v}]
    set rot [concat [lrange $vals 1 end] [lindex $vals 0]]
    set t $ref; set k 0
    lassign [edit $t "cell ($cell)" {(leakage_power \(\) \{[^\}]*value : )[^;]+;} {\1@LEAK@;}] t n
    foreach v $rot { set t [regsub {@LEAK@} $t $v] }
    if {$n < 2 || [lsort -unique $vals] eq [list [lindex $vals 0]]} { fail "$corner: no distinct per-state leakage values to swap ($vals)" } else {
        dict set D "leakage values swapped ($vals -> $rot)" [list $t {leakage_power}]
    }
    # a capacitance range with its ends swapped, another with its min where the max belongs; on a line
    # pin, a range written
    if {$line} {
        lassign [edit $ref "cell ($cell)" {(\mrise_capacitance : ([^;]+);)} "\\1\n      rise_capacitance_range (\\2, \\2);" "pin ($from)"] t n
        if {$n != 1} { fail "$corner: range added $n times" } else { dict set D "rise_capacitance_range on a line pin" [list $t {rise_capacitance_range}] }
    } else {
    lassign [edit $ref "cell ($cell)" {rise_capacitance_range \(([^,]+), ([^)]+)\)} {rise_capacitance_range (\2, \1)} "pin ($from)"] t n
    if {$n != 1} { fail "$corner: range swap applied $n times" } else { dict set D "rise_capacitance_range ends swapped" [list $t {rise_capacitance_range}] }
    lassign [edit $ref "cell ($cell)" {fall_capacitance_range \(([^,]+), ([^)]+)\)} {fall_capacitance_range (\1, \1)} "pin ($from)"] t n
    if {$n != 1} { fail "$corner: range min-for-max applied $n times" } else { dict set D "fall_capacitance_range max written as min" [list $t {fall_capacitance_range}] }
    }
    # rise_capacitance x2
    lassign [edit $ref "cell ($cell)" {\mrise_capacitance : [^;]+;} "rise_capacitance : [fmt [expr {2 * $rc}]];" "pin ($from)"] t n
    if {$n != 1} { fail "$corner: rise_capacitance x2 applied $n times" } else { dict set D "rise_capacitance x2" [list $t {rise_capacitance}] }

    set i 0
    dict for {name d} $D {
        lassign $d text want
        if {$text eq $ref} { fail "$corner $name: the edit changed nothing"; continue }
        set F [bench::check [write damaged_${corner}_[incr i].lib $text] $cell $corner $M]
        set new [lmap k [keys $F] {if {$k in $B} continue; set k}]
        set got [lsort -unique [lmap k $new {lindex [split $k] 2}]]
        puts [format "%-52s caught as %s (%d new keys)" $name [expr {[llength $got] ? [join $got {, }] : "NOTHING"}] [llength $new]]
        foreach w $want { check {$w in $got} "$corner $name: not caught as $w (new failures: $new)" }
        foreach g $got { check {$g in $want} "$corner $name: also caught as $g, not a damaged entry ($new)" }
    }

    # --- just past and just inside a tolerance: one value set at sim + k * tolerance ---------------
    lassign [dict get $M grid] S L
    set e [expr {[llength $S] - 1}]; set el [expr {[llength $L] - 1}]
    set cases {}
    # a delay on the grid (smallest slew, largest load), an energy on the grid (both
    # smallest), a delay off the grid (2.5, 3.5: its four grid neighbours move together)
    foreach {t pt ij spec} [list cell_rise [list 0 e] [list [list 0 $el]] tol_time_on \
                                 rise_power {0 0} {{0 0}} tol_energy_on \
                                 cell_fall {2.5 3.5} {{2 3} {2 4} {3 3} {3 4}} tol_time_off] {
        lassign [simfig $M $from $to $pt $t] s l sim floor
        set tl [expr {max([bench::tol [set bench::$spec] $sim], $floor)}]
        lassign [table $ref $cell $t] - - rows
        set now [lib::interp [list $S $L $rows] $s $l]
        foreach k {1.1 -1.1 0.9 -0.9} {
            set d [expr {$sim + $k * $tl - $now}]
            set r $rows
            foreach g $ij { lassign $g a b; lset r $a $b [expr {[lindex $r $a $b] + $d}] }
            lappend cases "$t at ($pt) sim [fmt $sim] [expr {$k > 0 ? "+" : ""}]$k tolerances" [settable $ref $cell $t $r] \
                [format "%s %s->%s %s at slew %.6g load %.6g" $cell $from $to $t $s $l] [expr {abs($k) > 1}]
        }
    }
    # rise_capacitance (reference: the bench's figure)
    foreach k {1.1 -1.1 0.9 -0.9} {
        lassign [edit $ref "cell ($cell)" {\mrise_capacitance : [^;]+;} "rise_capacitance : [fmt [expr {$rc * (1 + $k * $bench::tol_cap)}]];" "pin ($from)"] t n
        lappend cases "rise_capacitance [fmt $rc] [expr {$k > 0 ? "+" : ""}]$k tolerances" $t "$cell $from rise_capacitance" [expr {abs($k) > 1}]
    }
    foreach {name text key mustfail} $cases {
        set F [bench::check [write edge_$corner.lib $text] $cell $corner $M]
        set new [lmap k [keys $F] {if {$k in $B} continue; set k}]
        puts [format "%-52s %s" $name [expr {[llength $new] ? "fails: [join $new {; }]" : "passes"}]]
        if {$mustfail} {
            check {$new eq [list $key]} "$corner $name: should fail at exactly `$key', new failures: $new"
        } else {
            check {![llength $new]} "$corner $name: should pass, new failures: $new"
        }
    }
}
}
finish
