# needs: ext
# docs/reports/vl_inv_1-vs-kit.md, every figure of its table and of its FO4 line, three ways:
# 1. remade: `tclsh scripts/kitcompare.tcl` on the committed typical Liberty prints the FO4 line and
#    the table the report holds, line for line;
# 2. read on its own: both Liberty files (ours and the kit's typical) read and interpolated by a reader
#    of this test (no code of scripts/), the FO4 load and slews worked out by it; each figure within
#    half a unit of its printed last digit plus 0.1 % (the reader's own rounding);
# 3. simulated on its own: vl_inv_1's extraction (build/ext) in a deck of this test at the report's
#    FO4 load and input slews (a linear ramp, the Liberty's 20-80 % thresholds): delays within 2 %,
#    output transitions within 3 % (the report's figures are the Liberty's bilinear interpolation
#    between grid points 40 and 80 ps, 10 and 20 fF; this deck agrees with the table at those four
#    points within 0.1 %, and between them the interpolation of the fall transition errs by 2.2 %,
#    of the delays by 0.02 %); the leakage (the power drawn from every source at each input state,
#    the mean of the two) within 2 %; the input capacitance (the kit's definition, at the FO4 point)
#    within 12 % (the report's figure is the Liberty's mean over the whole table, whose points span
#    3.04 to 3.79 fF); the area against the LEF's SIZE to 0.1 %.
#    The kit's column is the kit's Liberty's: it is held by the reading (2) alone.
# Each tolerance has a case just past it on either side (fails) and just inside (passes), one figure
# alone; a swapped edge fails (our FO4 delays, the closest unequal pair, 70.1 / 68.6 ps: 2.2 %
# apart, the reading's limit 0.17 ps).  Damage that must
# be caught: the case c-report-figures (tests/fixtures/c-report-figures: vl_inv_1's FO4 delays
# halved), a row dropped, a figure garbled, a row unknown to the check, the report missing.
source $env(REPO)/tests/lib.tcl
kit::require mosmodels spiceinit sclib_typ
set doc docs/reports/vl_inv_1-vs-kit.md
dict for {n v} $kit::corners { if {[lindex $v 0] eq "mos_tt"} { set corner $n; lassign $v model vdd temp } }
set ourlib $repo/lib/vireo_link_$corner.lib
set ours vl_inv_1; set theirs sg13g2_inv_1
array set tol {read 0.001 delay 0.02 tran 0.03 leak 0.02 cap 0.12 area 0.001}
proc slurp {p} { set f [open $p]; set t [read $f]; close $f; return $t }

# --- the report, read strictly: {fo4 {L sf sr} rows {figure {ours theirs}}} ----------------------------
set figs {"area (um2)" "input capacitance (fF)" "FO4 delay rise / fall (ps)" "output transition rise / fall (ps)" "leakage (pW)"}
proc readdoc {text errs} {
    upvar 1 $errs E
    global figs ours theirs
    set R [dict create rows {}]
    if {![regexp -line {^FO4 load ([0-9.]+) fF \(4 x (\S+) input\), input slews ([0-9.]+) ps \(falling, for the rising output\) and ([0-9.]+) ps \(rising\)$} $text -> L c sf sr]} {
        lappend E "report: no FO4 line"
    } else { dict set R fo4 [list $L $sf $sr] }
    if {![regexp -line "^\\| figure \\| $ours \\| $theirs \\|$" $text]} { lappend E "report: no table header `| figure | $ours | $theirs |'" }
    foreach l [split $text \n] {
        if {![regexp {^\| (.+?) \| (.+?) \| (.+?) \|$} $l -> f a b] || $f eq "figure" || [string match -* $f]} continue
        if {$f ni $figs} { lappend E "report: a row the check does not know: `$f'"; continue }
        set vals {}
        foreach x [list $a $b] {
            set v [lmap y [split $x /] {string trim $y}]
            if {[llength $v] != ([string match "* / *" $f] ? 2 : 1) || [lsearch -not -regexp $v {^-?[0-9]+(\.[0-9]+)?$}] >= 0} {
                lappend E "report: $f: `$x' is not [expr {[string match "* / *" $f] ? "two numbers" : "a number"}]"; set vals {}; break
            }
            lappend vals $v
        }
        if {[llength $vals]} { dict set R rows $f $vals }
    }
    foreach f $figs { if {![dict exists $R rows $f]} { lappend E "report: no row `$f'" } }
    return $R
}

# --- the tests' own Liberty reader (tests/libread.tcl: no code of scripts/) ---------------------------------
source $repo/tests/libread.tcl
namespace import lr::*
# a cell's figures {area cap leak {L sf sr} {dr df} {tr tf}} at an FO4 point: by default its own (load
# 4 x its input capacitance, slews each stage's output transition at that load), else the one given
proc figures {libtext cell {fo4 ""}} {
    set c [group $libtext cell $cell]
    if {$c eq ""} { error "no cell $cell" }
    set pa [group $c pin A]; set py [group $c pin Y]
    set cap [attr $pa capacitance]
    set T [dict create]
    foreach k {cell_rise cell_fall rise_transition fall_transition} { dict set T $k [table $py A $k] }
    if {$fo4 eq ""} {
        set L [expr {4 * $cap}]; set sr 0.05; set sf 0.05
        for {set i 0} {$i < 100} {incr i} {
            set sr [lookup [dict get $T rise_transition] $sf $L]
            set sf [lookup [dict get $T fall_transition] $sr $L]
        }
    } else { lassign $fo4 L sf sr }
    list [attr $c area] $cap [attr $c cell_leakage_power] [list $L $sf $sr] \
        [list [lookup [dict get $T cell_rise] $sf $L] [lookup [dict get $T cell_fall] $sr $L]] \
        [list [lookup [dict get $T rise_transition] $sf $L] [lookup [dict get $T fall_transition] $sr $L]]
}

# ngspice on one deck in a folder of its own (sim-<tag>): its measurements and printed values, name -> value
proc ngspice {tag deck} {
    set d sim-$tag
    file mkdir $d; file copy -force [kit::path spiceinit] $d/.spiceinit
    set f [open $d/deck.sp w]; puts $f $deck; close $f
    if {[catch {exec sh -c {cd "$1" && exec env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b deck.sp > log 2>&1} sh $d} e]} { error "ngspice failed: $e ($d/log)" }
    set M {}
    foreach l [split [slurp $d/log] \n] { if {[regexp {^\s*([\w#]+)\s+=?\s*([-0-9.]+(?:e[-+]?\d+)?)(?:\s|$)} $l -> k v]} { dict set M [string tolower $k] $v } }
    return $M
}
# --- a deck of its own: vl_inv_1's extraction at one FO4 point -------------------------------------------
proc simulate {pex L sf sr} {
    global vdd model temp
    # the extraction's subcircuit (the cell between taps), connected by its port names
    set D [spice::subckts [slurp $pex]]
    if {[dict size $D] != 1} { error "$pex: [dict size $D] subcircuits, not one" }
    lassign $D subckt ports
    set nodes [dict create A a Y y VDD vdd VSS vss]
    foreach p $ports { if {![dict exists $nodes $p]} { error "$pex: a port $p the deck does not know" } }
    if {[llength $ports] != 4} { error "$pex: ports $ports, not A Y VDD VSS" }
    set inst "X1 [join [lmap p $ports {dict get $nodes $p}]] $subckt"
    # linear ramps whose 20-80 % times are the slews: the whole ramp is slew / 0.6
    set rf [expr {$sf / 0.6}]; set rr [expr {$sr / 0.6}]
    set t1 1e-9; set t2 3e-9
    set pwl "0 0 $t1 0 [expr {$t1 + $rr}] $vdd $t2 $vdd [expr {$t2 + $rf}] 0"
    set lo [expr {0.2 * $vdd}]; set hi [expr {0.8 * $vdd}]; set mid [expr {0.5 * $vdd}]
    set deck [join [list "* kitcompare_report: vl_inv_1 at one FO4 point" \
        ".lib [kit::path mosmodels] $model" ".include $pex" ".temp $temp" ".options seed=1" \
        "Vdd vdd 0 $vdd" "Vss vss 0 0" "Va a 0 PWL($pwl)" $inst "Cl y 0 $L" \
        ".tran 0.1p 5n 0 0.2p" \
        ".meas tran df TRIG v(a) VAL=$mid RISE=1 TARG v(y) VAL=$mid FALL=1" \
        ".meas tran dr TRIG v(a) VAL=$mid FALL=1 TARG v(y) VAL=$mid RISE=1" \
        ".meas tran tf TRIG v(y) VAL=$hi FALL=1 TARG v(y) VAL=$lo FALL=1" \
        ".meas tran tr TRIG v(y) VAL=$lo RISE=1 TARG v(y) VAL=$hi RISE=1" \
        ".meas tran qr INTEG i(Va) FROM=$t1 TO=[expr {$t1 + $rr / 2}]" ".meas tran qf INTEG i(Va) FROM=$t2 TO=[expr {$t2 + $rf / 2}]" \
        ".end"] \n]
    set M [ngspice tran $deck]
    # the static supply current of each input state: an operating point with A held
    foreach {k va} [list ilo 0 ihi $vdd] {
        set op [ngspice $k [join [list "* kitcompare_report: vl_inv_1, A at $va V" ".lib [kit::path mosmodels] $model" ".include $pex" ".temp $temp" \
            "Vdd vdd 0 $vdd" "Vss vss 0 0" "Va a 0 $va" $inst ".op" ".end"] \n]]
        if {![dict exists $op vdd#branch] || ![dict exists $op va#branch]} { error "ngspice gave no supply currents with A at $va V (sim-$k/log)" }
        # the power the cell draws from every source (A's gate current included, as when A is tied high)
        dict set M $k [expr {-$vdd * [dict get $op vdd#branch] - $va * [dict get $op va#branch]}]
    }
    foreach k {df dr tf tr qr qf} { if {![dict exists $M $k]} { error "ngspice measured no $k (sim-tran/log)" } }
    # the input's charge (Va's current flows out of its + node into the pin: negative i(Va) charges it)
    set cr [expr {-[dict get $M qr] / ($vdd / 2)}]; set cf [expr {[dict get $M qf] / ($vdd / 2)}]
    list cap [expr {($cr + $cf) / 2}] dr [dict get $M dr] df [dict get $M df] tr [dict get $M tr] tf [dict get $M tf] \
        leak [expr {([dict get $M ilo] + [dict get $M ihi]) / 2}]
}

# --- the judge: a report's table against the reading and the simulation -------------------------------------
# half a unit of the printed last digit
# (half: tests/lib.tcl)
proc near {got want rel s} { expr {abs($got - $want) <= $rel * abs($want) + [half $s]} }
# a figure of a reading (figures' list) in the report's unit
proc readval {X f i} {
    switch -- $f {
        "area (um2)" { lindex $X 0 }
        "input capacitance (fF)" { expr {1e3 * [lindex $X 1]} }
        "leakage (pW)" { lindex $X 2 }
        "FO4 delay rise / fall (ps)" { expr {1e3 * [lindex $X 4 $i]} }
        "output transition rise / fall (ps)" { expr {1e3 * [lindex $X 5 $i]} }
    }
}
# the faults of report R against the readings O (ours), K (kit's) and the simulation S
proc judge {R O K S} {
    global tol
    set E {}
    lassign [dict get $R fo4] L sf sr
    lassign [lindex $O 3] oL osf osr
    foreach {what d o} [list "FO4 load (fF)" $L [expr {1e3 * $oL}] "input slew falling (ps)" $sf [expr {1e3 * $osf}] "input slew rising (ps)" $sr [expr {1e3 * $osr}]] {
        if {![near $o $d $tol(read) $d]} { lappend E "FO4 line: $what $d, read $o" }
    }
    foreach {col X} [list 0 $O 1 $K] {
        set who [expr {$col ? "kit" : "ours"}]
        foreach f $::figs {
            set ds [lindex [dict get $R rows $f] $col]
            foreach d $ds e [lrange {rise fall} 0 [llength $ds]-1] i [lrange {0 1} 0 [llength $ds]-1] {
                set v [readval $X $f $i]
                if {![near $v $d $tol(read) $d]} { lappend E "$f, $who[expr {[llength $ds] > 1 ? " $e" : ""}]: the report $d, its Liberty read [format %.6g $v]" }
            }
        }
    }
    # ours against the simulation
    set rows [dict get $R rows]
    foreach {f sim t} [list "FO4 delay rise / fall (ps)" [list [dict get $S dr] [dict get $S df]] delay \
            "output transition rise / fall (ps)" [list [dict get $S tr] [dict get $S tf]] tran \
            "input capacitance (fF)" [list [dict get $S cap]] cap "leakage (pW)" [list [dict get $S leak]] leak \
            "area (um2)" [list [dict get $S area]] area] {
        foreach d [lindex [dict get $rows $f] 0] v $sim e [lrange {rise fall} 0 [llength $sim]-1] {
            set u [expr {$t eq "delay" || $t eq "tran" ? 1e12 : $t eq "cap" ? 1e15 : $t eq "leak" ? 1e12 : 1}]
            set v [expr {$v * $u}]
            if {![near $v $d $tol($t) $d]} { lappend E "$f, ours[expr {[llength $sim] > 1 ? " $e" : ""}]: the report $d, [expr {$t eq "area" ? "the LEF" : "the simulation"}] [format %.5g $v] (limit $tol($t))" }
        }
    }
    return $E
}

# --- the committed report ---------------------------------------------------------------------------------
set E {}
if {![file exists $repo/$doc]} { fail "$doc missing"; finish }
set text [slurp $repo/$doc]
set R [readdoc $text E]
foreach e $E { fail $e }
if {[llength $E]} finish
# 1. remade by its command
if {[catch {exec tclsh $repo/scripts/kitcompare.tcl -lib $ourlib} made]} { fail "scripts/kitcompare.tcl: $made"; finish }
foreach l [split [string trim $made] \n] {
    if {[string trim $l] eq ""} continue
    check {[lsearch -exact [split $text \n] $l] >= 0} "$doc does not hold what scripts/kitcompare.tcl prints: `$l'"
}
# 2. read on its own, 3. simulated
set libtext [slurp $ourlib]; set kittext [slurp [kit::path sclib_typ]]
set O [figures $libtext $ours]
set K [figures $kittext $theirs [lindex $O 3]]
lassign [lindex $O 3] L sf sr
set S [simulate [built ext/$ours/$ours.pex.spice] [expr {$L * 1e-12}] [expr {$sf * 1e-9}] [expr {$sr * 1e-9}]]
set lef [slurp $repo/lib/vireo_link.lef]
if {![regexp "\nMACRO $ours\n(.*?)\nEND $ours\n" $lef -> mac] || ![regexp -line {^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $mac -> w h]} { fail "no SIZE of $ours in lib/vireo_link.lef"; finish }
dict set S area [expr {$w * $h}]
puts [format "read: FO4 load %.2f fF, slews %.2f / %.2f ps; ours: delays %.2f / %.2f ps, transitions %.2f / %.2f ps; kit: %.2f / %.2f, %.2f / %.2f" \
    [expr {1e3 * $L}] [expr {1e3 * $sf}] [expr {1e3 * $sr}] {*}[lmap x [concat [lindex $O 4] [lindex $O 5] [lindex $K 4] [lindex $K 5]] {expr {1e3 * $x}}]]
puts [format "simulated: delays %.2f / %.2f ps, transitions %.2f / %.2f ps, input %.3f fF, leakage %.2f pW; LEF area %.4f um2" \
    {*}[lmap k {dr df tr tf} {expr {1e12 * [dict get $S $k]}}] [expr {1e15 * [dict get $S cap]}] [expr {1e12 * [dict get $S leak]}] [dict get $S area]]
set E [judge $R $O $K $S]
foreach e $E { fail "$doc: $e" }
puts "the committed report: [expr {[llength $E] ? "[llength $E] fault(s)" : "every figure held"}]"

# --- damage ---------------------------------------------------------------------------------------------------
# the report's text judged (against the readings and a simulation S2, by default the run's)
proc expect {what text want {S2 ""}} {
    global O K S
    if {$S2 eq ""} { set S2 $S }
    set E {}
    set R [readdoc $text E]
    if {![llength $E]} { set E [judge $R $O $K $S2] }
    if {$want eq ""} { check {![llength $E]} "$what: [join $E {; }]" } else {
        check {[llength $E] >= 1 && [llength [lsearch -all -not -regexp $E $want]] == 0} "$what: expected faults matching `$want' alone, got: [join $E {; }]"
    }
    puts "$what: [expr {[llength $E] ? [join $E {; }] : "passes"}]"
}
# a row's cell col (0 ours, 1 kit), item i (0 rise, 1 fall) set to v
proc with {text f col i v} {
    set out {}
    foreach l [split $text \n] {
        if {[regexp {^\| (.+?) \| (.+?) \| (.+?) \|$} $l -> g a b] && $g eq $f} {
            set c [list $a $b]
            set x [lmap y [split [lindex $c $col] /] {string trim $y}]
            lset x $i $v
            lset c $col [join $x " / "]
            set l "| $f | [join $c { | }] |"
        }
        lappend out $l
    }
    join $out \n
}
proc fre {f} { regsub -all {[()/]} $f {\\&} }
# c-report-figures: its vl_inv_1-vs-kit.md part, each figure it changes done to today's report as the
# factor new / old (its context may move as the report is re-made)
set fx ""; set dam {}
foreach l [split [slurp $repo/tests/fixtures/c-report-figures/figures.patch] \n] {
    if {[regexp {^diff --git a/(\S+) } $l -> fx]} continue
    if {$fx ne $doc || ![regexp {^([-+])\| (.+?) \| (.+?) \| (.+?) \|$} $l -> sg f a b]} continue
    dict set dam $f $sg [list $a $b]
}
check {[dict size $dam] == 1 && [dict exists $dam "FO4 delay rise / fall (ps)"]} "c-report-figures: its $doc part changes [dict keys $dam], not the FO4 row"
set t $text
dict for {f pm} $dam {
    foreach col {0 1} {
        set old [lmap y [split [lindex [dict get $pm -] $col] /] {string trim $y}]
        set new [lmap y [split [lindex [dict get $pm +] $col] /] {string trim $y}]
        foreach o $old n $new i {0 1} {
            if {$o == $n} continue
            set now [lindex [dict get $R rows $f] $col $i]
            set t [with $t $f $col $i [format %.1f [expr {$now * $n / double($o)}]]]
        }
    }
}
expect "c-report-figures (vl_inv_1's FO4 delays halved)" $t {^FO4 delay rise / fall \(ps\), ours (rise|fall):}
# each reading limit, one figure alone (the kit's column: no simulation moves with it), just past
# either side (fails), just inside (passes)
set rows [dict get $R rows]
foreach {f i} {"FO4 delay rise / fall (ps)" 0 "FO4 delay rise / fall (ps)" 1 "output transition rise / fall (ps)" 1 "leakage (pW)" 0 "input capacitance (fF)" 0 "area (um2)" 0} {
    set v [readval $K $f $i]
    set lim [expr {$tol(read) * abs($v)}]
    foreach {k want} {1.1 fail 0.9 pass -1.1 fail -0.9 pass} {
        # printed to 6 decimals: half a unit is 5e-7
        set x [format %.6f [expr {$v + $k * ($lim + 5e-7)}]]
        expect "$f kit[expr {[string match "* / *" $f] ? " [lindex {rise fall} $i]" : ""}] at $k x the reading's limit" [with $text $f 1 $i $x] [expr {$want eq "pass" ? "" : "^[fre $f], kit"}]
    }
}
# each simulation limit, ours, one figure alone: the simulation moved so that the committed figure
# lies k x the limit from it
foreach {f i t key} {"FO4 delay rise / fall (ps)" 0 delay dr "FO4 delay rise / fall (ps)" 1 delay df "output transition rise / fall (ps)" 0 tran tr \
        "output transition rise / fall (ps)" 1 tran tf "leakage (pW)" 0 leak leak "input capacitance (fF)" 0 cap cap "area (um2)" 0 area area} {
    set d [lindex [dict get $rows $f] 0 $i]
    set lim [expr {$tol($t) * abs($d) + [half $d]}]
    set u [expr {$t in {delay tran leak} ? 1e-12 : $t eq "cap" ? 1e-15 : 1}]
    foreach {k want} {1.1 fail 0.9 pass -1.1 fail -0.9 pass} {
        set s [expr {$d + $k * $lim}]
        set S2 [dict replace $S $key [expr {$s * $u}]]
        expect "$f ours[expr {[string match "* / *" $f] ? " [lindex {rise fall} $i]" : ""}]: [expr {$t eq "area" ? "the LEF" : "the simulation"}] at $k x its limit" $text [expr {$want eq "pass" ? "" : "^[fre $f], ours.*the (simulation|LEF)"}] $S2
    }
}
# a swapped edge: our FO4 rise and fall exchanged (the closest pair of unequal figures)
set od [lindex [dict get $rows "FO4 delay rise / fall (ps)"] 0]
expect "our FO4 rise and fall swapped" [with [with $text "FO4 delay rise / fall (ps)" 0 0 [lindex $od 1]] "FO4 delay rise / fall (ps)" 0 1 [lindex $od 0]] {^FO4 delay rise / fall \(ps\), ours (rise|fall): the report}
set ot [lindex [dict get $rows "output transition rise / fall (ps)"] 0]
expect "our output transitions' rise and fall swapped" [with [with $text "output transition rise / fall (ps)" 0 0 [lindex $ot 1]] "output transition rise / fall (ps)" 0 1 [lindex $ot 0]] {^output transition}
expect "the area doubled" [with $text "area (um2)" 0 0 [expr {2 * [lindex [dict get $rows "area (um2)"] 0]}]] {^area}
expect "the FO4 load halved" [regsub {FO4 load ([0-9.]+) fF} $text "FO4 load [expr {[lindex [dict get $R fo4] 0] / 2}] fF"] {^FO4 line: FO4 load}
# garbled, dropped, unknown
foreach {what t want} [list \
    "a figure garbled" [with $text "leakage (pW)" 0 0 60.1q] {is not a number} \
    "a row dropped" [regsub -line {^\| leakage \(pW\) .*$} $text ""] {no row `leakage} \
    "a row unknown to the check" [string map [list "| leakage (pW)" "| energy (fJ) | 1 | 2 |\n| leakage (pW)"] $text] {does not know} \
    "the FO4 line dropped" [regsub -line {^FO4 load .*$} $text ""] {no FO4 line} \
    "no report" "" {no FO4 line}] {
    set E {}
    readdoc $t E
    check {[lsearch -regexp $E $want] >= 0} "$what: expected a fault matching `$want', got: [join $E {; }]"
    puts "$what: [join $E {; }]"
}
finish
