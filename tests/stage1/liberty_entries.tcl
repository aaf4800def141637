# needs: views
# Every entry of the committed Liberty files (lib/vireo_link_<corner>.lib) outside the tables' values,
# read by the tests' own reader (tests/libread.tcl), against a source outside the writer:
# - the limits against the tables' own axes: each input pin's max_transition the greatest input slew
#   of any table indexed by it (timing and internal_power groups related to it), default_max_transition
#   the greatest of the file; each output's max_capacitance the greatest load of its tables and
#   min_capacitance the least, absent only on a line driver's line (its .cms.tcl: role driver, line);
#   (the greatest and least are taken over every table and every axis point, in whatever order);
# - each cell's area: the layout's prBoundary (FIXED_BBOX in the .mag, scaled by the kit's Magic tech)
#   and the LEF's SIZE, to 1e-4 um2;
# - each pin's direction: the Verilog module's and the .mag port class; pg_pins' types: the .mag port
#   uses (power, ground); the pins' related power and ground pins: the cell's pg_pins;
# - timing_sense: the unateness of the pin's function (evaluated here over every input vector);
# - capacitance the mean of rise_ and fall_capacitance, each inside its range, range min <= max;
#   cell_leakage_power the mean of the per-state values;
# - the header's units, thresholds, slew derate and nominal process, voltage, temperature: the kit's
#   Liberty file of the same corner name (so that the two libraries mix in one STA run);
# - every logic cell (an output in cells/<c>/<c>.v) present, and no cell without a folder;
# - voltage_map VDD the nominal voltage and VSS 0, each pg_pin's voltage_name its own map; the one
#   operating_conditions group at the nominal process, voltage and temperature, and named the default;
#   delay_model table_lookup; the templates' variables an input slew and an output load;
# - dont_use and dont_touch true exactly on the physical cells (no signal pin); every leakage_power and
#   internal_power drawn from the cell's primary_power pg_pin; every arc combinational, as the cell's
#   Verilog module is.
# Not held, and why: the library's default_* attributes (cell leakage, fanout load, pin capacitances,
# leakage density) stand in only for values a cell leaves out, and every cell states its own (a pin
# without capacitance, a logic cell without cell_leakage_power fail above); technology (cmos).
# The table values, pin capacitances and leakage are the independent bench's (liberty_bench).
# Damage that must fail, each on a copy: the cases c-liberty-limits (the writer's limits min for max)
# and c-liberty-area (the writer's area doubled), each done to a copy of scripts/liberty.tcl that then
# writes the Liberty from the build's characterization (the unpatched copy's output passes); and on
# made-up Liberty text, the greatest and least on unequal axes in both orders (tables and axis points
# reversed), each limit at the least where the greatest belongs and the reverse, an entry missing, a
# number garbled.
source $env(REPO)/tests/lib.tcl
source $repo/tests/libread.tcl
kit::require magicrc sclib_typ
proc slurp {p} { set f [open $p]; set t [read $f]; close $f; return $t }
set kitlibdir [file dirname [kit::path sclib_typ]]

# --- the views the Liberty must agree with --------------------------------------------------------------
# the Magic tech's scale: um per internal unit (scalefactor nm per lambda, magscale internal units per lambda)
set mtech [file join [file dirname [kit::path magicrc]] ihp-sg13g2.tech]
if {![regexp {scalefactor\s+(\d+)} [slurp $mtech] -> sf]} { fail "$mtech: no scalefactor"; finish }
# cell -> {area {pins {name {dir use}}} cms {role line}} from the .mag, the Verilog, the .cms.tcl
set views {}
foreach d [lsort [glob -type d $repo/cells/*]] {
    set c [file tail $d]
    set mag [slurp $d/$c.mag]
    if {![regexp -line {^magscale\s+(\d+)\s+(\d+)$} $mag -> m1 m2] || ![regexp -line {^string FIXED_BBOX\s+(-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $mag -> x1 y1 x2 y2]} {
        fail "$c.mag: no magscale or FIXED_BBOX"; continue
    }
    set u [expr {$sf * 1e-3 * $m1 / double($m2)}]
    dict set views $c area [expr {($x2 - $x1) * $u * ($y2 - $y1) * $u}]
    if {[catch {magports $mag} pins]} { fail "$c.mag: $pins"; continue }
    dict set views $c pins $pins
    set vm {}
    foreach {- dir p} [regexp -all -inline {(input|output)\s+(\w+)} [slurp $d/$c.v]] { dict set vm $p $dir }
    dict set views $c vpins $vm
    set cms {}
    foreach f [glob -nocomplain $d/*.cms.tcl] {
        set t [slurp $f]
        regexp -line {^role\s+(\w+)} $t -> role; regexp -line {^line\s+(\w+)} $t -> line
        set cms [list $role $line]
    }
    dict set views $c cms $cms
}
proc lefsizes {lef} {
    set S {}
    foreach {- c body} [regexp -all -inline {\nMACRO (\w+)\n(.*?)\nEND \1\n} [slurp $lef]] {
        if {[regexp -line {^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $body -> w h]} { dict set S $c [expr {$w * $h}] }
    }
    return $S
}
set lefarea [lefsizes $repo/lib/vireo_link.lef]

# --- the reader's helpers -----------------------------------------------------------------------------
# the tables of a group text (any depth): list of {var1 axis1 var2 axis2}, the axes from the table or its template
proc tables {text templates} {
    set R {}
    foreach k {cell_rise cell_fall rise_transition fall_transition rise_power fall_power power} {
        foreach g [lr::groups $text $k] {
            lassign $g tmpl body
            set t [expr {[dict exists $templates $tmpl] ? [dict get $templates $tmpl] : {}}]
            set row {}
            foreach i {1 2} {
                set var [expr {[dict exists $t variable_$i] ? [dict get $t variable_$i] : ""}]
                if {[regexp "index_$i\\s*\\((\[^)\]*)\\)" $body -> ax]} { set ax [lr::nums $ax] } elseif {[dict exists $t index_$i]} { set ax [dict get $t index_$i] } else { set ax {} }
                lappend row $var $ax
            }
            lappend R $row
        }
    }
    return $R
}
# the axis points of every table in list T along the variable matching re
proc along {T re} {
    set r {}
    foreach t $T { foreach {v ax} $t { if {[regexp -- $re $v]} { lappend r {*}$ax } } }
    return $r
}
# the value itself if it is a number, else "x" (never equal to a value read)
proc num {s} { if {[string is double -strict $s]} { return $s }; return x }
# (half: tests/lib.tcl)
# a Liberty function over pin values (dict): 1 or 0
proc fval {fn vals} {
    set e [string map {"!" " !" "&" " && " "*" " && " "|" " || " "+" " || " "^" " ^ "} [string trim $fn \"]]
    dict for {p v} $vals { set e [regsub -all "\\m$p\\M" $e $v] }
    expr $e
}

# --- the judge: faults of one Liberty text ----------------------------------------------------------------
proc faults {text corner} {
    global views lefarea kitlibdir
    set E {}
    # the header against the kit's Liberty of the same corner
    set kf $kitlibdir/sg13g2_stdcell_$corner.lib
    if {![file exists $kf]} { lappend E "no kit Liberty for $corner ($kf)" } else {
        set K [slurp $kf]
        set lt [lindex [lr::groups $text library] 0 1]; set kt [lindex [lr::groups $K library] 0 1]
        foreach a {time_unit voltage_unit current_unit leakage_power_unit pulling_resistance_unit input_threshold_pct_rise input_threshold_pct_fall
                output_threshold_pct_rise output_threshold_pct_fall slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
                slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall slew_derate_from_library nom_process nom_voltage nom_temperature} {
            if {[catch {lr::attr $lt $a} x]} { lappend E "library $a: missing"; continue }
            set y [lr::attr $kt $a]
            if {!($x eq $y || ([string is double -strict $x] && [string is double -strict $y] && $x == $y))} { lappend E "library $a: $x, the kit's $y" }
        }
        if {![regexp {capacitive_load_unit\s*\(([^)]*)\)} $lt -> x]} { lappend E "library capacitive_load_unit: missing" } else {
            regexp {capacitive_load_unit\s*\(([^)]*)\)} $kt -> y
            if {[string map {" " ""} $x] ne [string map {" " ""} $y]} { lappend E "library capacitive_load_unit ($x), the kit's ($y)" }
        }
    }
    set lib [lindex [lr::groups $text library] 0 1]
    # the supplies and the operating point: the nominal ones (held to the kit's above)
    set vm {}
    foreach {- n v} [regexp -all -inline {voltage_map\s*\(\s*(\w+)\s*,\s*([^)\s]+)\s*\)} $lib] { dict set vm $n $v }
    if {![catch {lr::attr $lib nom_voltage} nv] && ![catch {lr::attr $lib nom_temperature} nt] && ![catch {lr::attr $lib nom_process} np]} {
        foreach {n want} [list VDD $nv VSS 0] {
            if {![dict exists $vm $n]} { lappend E "library: no voltage_map ($n, ...)" } elseif {[num [dict get $vm $n]] ne [dict get $vm $n] || [dict get $vm $n] != $want} { lappend E "library voltage_map ($n, [dict get $vm $n]), not $want" }
        }
        set oc [lr::groups $lib operating_conditions]
        if {[llength $oc] != 1} { lappend E "library: [llength $oc] operating_conditions groups, not one" } else {
            lassign [lindex $oc 0] ocn ocb
            foreach {a want} [list voltage $nv temperature $nt process $np] {
                if {[catch {lr::attr $ocb $a} x] || [num $x] ne $x || $x != $want} { lappend E "operating_conditions $a [expr {[info exists x] ? $x : "missing"}], not the nominal $want" }
            }
            if {[catch {lr::attr $lib default_operating_conditions} x] || $x ne $ocn} { lappend E "default_operating_conditions does not name $ocn" }
        }
    }
    if {[catch {lr::attr $lib delay_model} x] || $x ne "table_lookup"} { lappend E "library delay_model: not table_lookup" }
    set templates {}
    foreach k {lu_table_template power_lut_template} {
        foreach g [lr::groups $lib $k] {
            lassign $g n b
            set t {}
            foreach i {1 2} {
                if {![catch {lr::attr $b variable_$i} v]} { dict set t variable_$i $v }
                if {[regexp "index_$i\\s*\\((\[^)\]*)\\)" $b -> ax]} { dict set t index_$i [lr::nums $ax] }
            }
            dict set templates $n $t
            if {![dict exists $t variable_1] || [dict get $t variable_1] ni {input_net_transition input_transition_time} || \
                ([dict exists $t variable_2] && [dict get $t variable_2] ne "total_output_net_capacitance")} { lappend E "$k $n: variables [dict filter $t key variable_*], not an input slew and an output load" }
        }
    }
    set all [tables $lib $templates]
    set slews [along $all {^input_(net_)?transition(_time)?$}]
    if {![llength $slews]} { lappend E "no table indexed by input slew" } else {
        set g [tcl::mathfunc::max {*}$slews]
        if {[catch {lr::attr $lib default_max_transition} x]} { lappend E "default_max_transition: missing" } elseif {[num $x] ne $x || $x != $g} { lappend E "default_max_transition $x, the tables' greatest slew $g" }
    }
    set seen {}
    foreach cg [lr::groups $lib cell] {
        lassign $cg c ct
        lappend seen $c
        if {![dict exists $views $c]} { lappend E "$c: no cell folder"; continue }
        set V [dict get $views $c]
        # area
        if {[catch {lr::attr $ct area} a]} { lappend E "$c area: missing" } else {
            foreach {who want} [list "the layout's prBoundary" [dict get $V area] "the LEF's SIZE" [expr {[dict exists $lefarea $c] ? [dict get $lefarea $c] : "x"}]] {
                if {$want eq "x"} { lappend E "$c: no SIZE in lib/vireo_link.lef"; continue }
                if {[num $a] ne $a || abs($a - $want) > 1e-4} { lappend E [format "%s area %s, %s %.4f" $c $a $who $want] }
            }
        }
        # a physical cell (no signal pin: tap, filler) is kept from synthesis and from resizing; a logic cell not
        set phys [expr {![llength [lr::groups $ct pin]]}]
        foreach a {dont_use dont_touch} {
            set x [expr {[catch {lr::attr $ct $a} y] ? "false" : $y}]
            if {$x ne ($phys ? "true" : "false")} { lappend E "$c $a $x on a [expr {$phys ? "physical" : "logic"}] cell" }
        }
        # pg pins
        set pg {}
        foreach g [lr::groups $ct pg_pin] {
            lassign $g p b
            set ty [lr::attr $b pg_type]
            if {[catch {lr::attr $b voltage_name} vn] || ![dict exists $vm $vn] || $vn ne $p} { lappend E "$c pg_pin $p: voltage_name [expr {[info exists vn] ? $vn : "missing"}], not its own voltage_map" }
            dict set pg $p $ty
            set want [expr {[dict exists $V pins $p] ? [dict get {power primary_power ground primary_ground} [lindex [dict get $V pins $p] 0]] : "none"}]
            if {$ty ne $want} { lappend E "$c pg_pin $p: $ty, the layout's port says $want" }
        }
        foreach {p uc} [dict get $V pins] { if {[lindex $uc 0] in {power ground} && ![dict exists $pg $p]} { lappend E "$c: no pg_pin $p" } }
        # signal pins
        set pins [lr::groups $ct pin]
        set inputs [lmap g $pins { if {[catch {lr::attr [lindex $g 1] direction} d] || $d ne "input"} continue; lindex $g 0 }]
        set vp [dict get $V vpins]
        if {[llength [dict keys $vp]] != [llength $pins]} { lappend E "$c: [llength $pins] signal pins, the Verilog module [llength [dict keys $vp]]" }
        foreach g $pins {
            lassign $g p pt
            if {[catch {lr::attr $pt direction} dir]} { lappend E "$c $p direction: missing"; continue }
            set vd [expr {[dict exists $vp $p] ? [dict get $vp $p] : "none"}]
            set md [expr {[dict exists $V pins $p] ? [lindex [dict get $V pins $p] 1] : "none"}]
            if {$dir ne $vd || $dir ne $md} { lappend E "$c $p direction $dir: the Verilog module's $vd, the layout's port $md" }
            foreach {a want} {related_power_pin primary_power related_ground_pin primary_ground} {
                if {[catch {lr::attr $pt $a} x] || ![dict exists $pg $x] || [dict get $pg $x] ne $want} { lappend E "$c $p $a: not the cell's $want pg_pin" }
            }
            if {$dir eq "input"} {
                # every table indexed by this pin's slew: the arcs related to it
                set T {}
                foreach og $pins { foreach k {timing internal_power} { foreach tg [lr::groups [lindex $og 1] $k] {
                    if {![catch {lr::attr [lindex $tg 1] related_pin} rp] && $rp eq $p} { lappend T {*}[tables "x () \u007b[lindex $tg 1]\u007d" $templates] }
                } } }
                set s [along $T {^input_(net_)?transition(_time)?$}]
                if {![llength $s]} { lappend E "$c $p: no table indexed by its slew" } elseif {[catch {lr::attr $pt max_transition} x]} { lappend E "$c $p max_transition: missing" } else {
                    set gs [tcl::mathfunc::max {*}$s]
                    if {[num $x] ne $x || $x != $gs} { lappend E "$c $p max_transition $x, its tables' greatest slew $gs" }
                }
                set cv {}
                foreach a {capacitance rise_capacitance fall_capacitance} { if {[catch {lr::attr $pt $a} x] || [num $x] ne $x} { lappend E "$c $p $a: missing or not a number" } else { dict set cv $a $x } }
                if {[dict size $cv] == 3} {
                    # (each printed to 6 digits: within the half units of their last digits)
                    set b [expr {[half [dict get $cv capacitance]] + ([half [dict get $cv rise_capacitance]] + [half [dict get $cv fall_capacitance]]) / 2}]
                    if {abs([dict get $cv capacitance] - ([dict get $cv rise_capacitance] + [dict get $cv fall_capacitance]) / 2) > $b * 1.000001} { lappend E "$c $p capacitance [dict get $cv capacitance], not the mean of rise and fall" }
                    foreach k {rise fall} {
                        if {![regexp "${k}_capacitance_range\\s*\\((\[^,\]+),(\[^)\]+)\\)" $pt -> lo hi]} continue
                        set lo [string trim $lo]; set hi [string trim $hi]; set x [dict get $cv ${k}_capacitance]
                        if {$lo > $hi} { lappend E "$c $p ${k}_capacitance_range ($lo, $hi): min above max" }
                        if {$x < min($lo, $hi) || $x > max($lo, $hi)} { lappend E "$c $p ${k}_capacitance $x outside its range ($lo, $hi)" }
                    }
                }
            } else {
                set T [tables $pt $templates]
                set l [along $T {^total_output_net_capacitance$}]
                if {![llength $l]} { lappend E "$c $p: no table indexed by its load"; continue }
                set gl [tcl::mathfunc::max {*}$l]; set ll [tcl::mathfunc::min {*}$l]
                if {[catch {lr::attr $pt max_capacitance} x]} { lappend E "$c $p max_capacitance: missing" } elseif {[num $x] ne $x || $x != $gl} { lappend E "$c $p max_capacitance $x, its tables' greatest load $gl" }
                set line [expr {[lindex [dict get $V cms] 0] eq "driver" && [lindex [dict get $V cms] 1] eq $p}]
                set has [expr {![catch {lr::attr $pt min_capacitance} x]}]
                if {$line && $has} { lappend E "$c $p: min_capacitance $x on a line driver's line" }
                if {!$line && !$has} { lappend E "$c $p min_capacitance: missing" }
                if {!$line && $has && ([num $x] ne $x || $x != $ll)} { lappend E "$c $p min_capacitance $x, its tables' least load $ll" }
                # timing_sense against the function's unateness in each related pin
                if {[catch {lr::attr $pt function} fn]} { lappend E "$c $p function: missing"; continue }
                foreach tg [lr::groups $pt timing] {
                    set b [lindex $tg 1]
                    set rp [lr::attr $b related_pin]; set ts [lr::attr $b timing_sense]
                    set up 0; set down 0
                    set others [lsearch -all -inline -not -exact $inputs $rp]
                    for {set v 0} {$v < (1 << [llength $others])} {incr v} {
                        set vals {}; set i 0
                        foreach o $others { dict set vals $o [expr {($v >> $i) & 1}]; incr i }
                        set f0 [fval $fn [dict replace $vals $rp 0]]; set f1 [fval $fn [dict replace $vals $rp 1]]
                        if {$f1 > $f0} { set up 1 } elseif {$f1 < $f0} { set down 1 }
                    }
                    set want [expr {$up && !$down ? "positive_unate" : $down && !$up ? "negative_unate" : "non_unate"}]
                    if {$ts ne $want} { lappend E "$c $p timing_sense $ts (related $rp), its function $fn is $want" }
                }
            }
        }
        # the power pin the leakage and the internal energies are drawn from: the cell's primary_power
        foreach k {leakage_power internal_power} {
            foreach g [concat [lr::groups $ct $k] {*}[lmap pp [lr::groups $ct pin] { lr::groups [lindex $pp 1] $k }]] {
                if {[catch {lr::attr [lindex $g 1] related_pg_pin} rp] || ![dict exists $pg $rp] || [dict get $pg $rp] ne "primary_power"} { lappend E "$c $k: related_pg_pin not the cell's primary_power pg_pin" }
            }
        }
        # the arcs' type: combinational, as the cell's Verilog module is (no always block, no reg)
        set comb [expr {![regexp {\m(always|reg|initial)\M} [slurp $::repo/cells/$c/$c.v]]}]
        foreach pp [lr::groups $ct pin] { foreach tg [lr::groups [lindex $pp 1] timing] {
            if {[catch {lr::attr [lindex $tg 1] timing_type} tt] || ($comb && $tt ne "combinational")} { lappend E "$c [lindex $pp 0] timing_type [expr {[info exists tt] ? $tt : "missing"}], the module is [expr {$comb ? "combinational" : "sequential"}]" }
        } }
        # leakage: the mean of the states
        set st [lmap g [lr::groups $ct leakage_power] { lr::attr [lindex $g 1] value }]
        if {[llength $st]} {
            if {[catch {lr::attr $ct cell_leakage_power} x] || [num $x] ne $x} { lappend E "$c cell_leakage_power: missing or not a number" } else {
                set m [expr {[tcl::mathop::+ {*}$st] / double([llength $st])}]
                if {abs($x - $m) > [half $x] + [tcl::mathop::+ {*}[lmap y $st {half $y}]] / [llength $st]} { lappend E "$c cell_leakage_power $x, the mean of its states [format %.6g $m]" }
            }
        }
    }
    dict for {c V} $views {
        if {[llength [dict get $V vpins]] && [lsearch -exact [dict values [dict get $V vpins]] output] >= 0 && $c ni $seen} { lappend E "$c: a logic cell not in the Liberty" }
    }
    return $E
}
proc verdict {what text corner want} {
    if {[catch {faults $text $corner} E]} { set E [list "the check could not run: $E"] }
    if {$want eq ""} { check {![llength $E]} "$what: [join $E {; }]" } else {
        check {[llength $E] && [llength [lsearch -all -not -regexp $E $want]] == 0} "$what: expected faults matching `$want' alone, got: [join $E {; }]"
    }
    set shown [join [lrange $E 0 5] {; }]
    if {[llength $E] > 6} { append shown "; ... ([llength $E] in all)" }
    puts "$what: [expr {[llength $E] ? $shown : "every entry held"}]"
    return $E
}

# --- the committed files ------------------------------------------------------------------------------------
set corners [dict keys $kit::corners]
foreach k $corners {
    set f $repo/lib/vireo_link_$k.lib
    if {![file exists $f]} { fail "$f missing"; continue }
    verdict "lib/vireo_link_$k.lib" [slurp $f] $k ""
}

# --- the shared cases: the writer patched on a copy, run on the build's characterization ---------------------------
file mkdir copy
foreach d {scripts tech cells} { file copy -force $repo/$d copy/ }
set char [built char]
foreach {case patch want} {none "" "" c-liberty-limits limits.patch {max_transition .*greatest slew|max_capacitance .*greatest load|min_capacitance .*least load}
        c-liberty-area area.patch {area [0-9.]+, the (layout's prBoundary|LEF's SIZE)}} {
    file delete -force copy/scripts; file copy -force $repo/scripts copy/
    if {$patch ne ""} {
        if {[catch {patch_by_content $repo/tests/fixtures/$case/$patch scripts/liberty.tcl [slurp copy/scripts/liberty.tcl]} t]} { fail "$case: $t"; continue }
        set h [open copy/scripts/liberty.tcl w]; puts -nonewline $h $t; close $h
    }
    file delete -force out_$case; file mkdir out_$case
    if {[catch {exec tclsh copy/scripts/liberty.tcl -char $char -lef $repo/lib/vireo_link.lef -out [file normalize out_$case]} e]} { fail "$case: the writer failed: $e"; continue }
    foreach k $corners {
        set E [verdict "[expr {$patch eq "" ? "the writer's copy, unpatched" : $case}]: $k" [slurp out_$case/vireo_link_$k.lib] $k $want]
        if {$case eq "c-liberty-limits"} {
            foreach w {default_max_transition {max_transition .*greatest slew} {max_capacitance .*greatest load} {min_capacitance .*least load}} {
                check {[lsearch -regexp $E $w] >= 0} "$case $k: no fault names `$w'"
            }
        }
        if {$case eq "c-liberty-area"} {
            foreach c [lr::groups [slurp out_$case/vireo_link_$k.lib] cell] { check {[lsearch -regexp $E "^[lindex $c 0] area"] >= 0} "$case $k: [lindex $c 0]'s area not named" }
        }
    }
}

# --- made-up Liberty text: the greatest and the least on unequal axes, both orders ------------------------------------
set typ [lindex $corners 0]
set base [slurp $repo/lib/vireo_link_$typ.lib]
# vl_inv_1's cell group replaced by one made here: two arcs' tables with axes {s1} x {l1} and {s2} x {l2}
proc mkcell {s1 l1 s2 l2 mt maxc minc} {
    global base
    set tab {apply {{k s l} { return "        $k (delay_8x8) \{\n          index_1 (\"[join $s {, }]\");\n          index_2 (\"[join $l {, }]\");\n          values ([join [lmap x $s { string cat \" [join [lmap y $l {expr 0.1}] {, }] \" }] {, }]);\n        \}" }}}
    regexp -indices {\n  cell \(vl_inv_1\) \{.*?\n  \}\n} $base m
    set c [string range $base {*}$m]
    regexp {\n    pin \(Y\) \{.*?\n    \}\n} $c yp
    set y "\n    pin (Y) \{\n      direction : output;\n      related_power_pin : VDD;\n      related_ground_pin : VSS;\n      function : \"!A\";\n      max_capacitance : $maxc;\n      min_capacitance : $minc;\n"
    foreach {s l} [list $s1 $l1 $s2 $l2] {
        append y "      timing () \{\n        related_pin : \"A\";\n        timing_sense : negative_unate;\n        timing_type : combinational;\n"
        foreach k {cell_rise cell_fall rise_transition fall_transition} { append y [{*}$tab $k $s $l] \n }
        append y "      \}\n"
    }
    append y "    \}\n"
    set c [string map [list $yp $y] $c]
    regsub {max_transition : [0-9.]+;} $c "max_transition : $mt;" c
    string replace $base {*}$m $c
}
# default_max_transition stays the file's (the other cells' tables reach 2.5074)
foreach {what s1 l1 s2 l2 mt maxc minc want} {
    "greatest in the second table" {0.01 0.1} {0.001 0.01} {0.01 0.5} {0.001 0.3} 0.5 0.3 0.001 ""
    "greatest in the first table" {0.01 0.5} {0.001 0.3} {0.01 0.1} {0.001 0.01} 0.5 0.3 0.001 ""
    "axis points in falling order" {0.5 0.01} {0.3 0.001} {0.1 0.01} {0.01 0.001} 0.5 0.3 0.001 ""
    "max_transition the least slew" {0.01 0.1} {0.001 0.01} {0.01 0.5} {0.001 0.3} 0.01 0.3 0.001 {vl_inv_1 A max_transition}
    "max_transition the first table's greatest" {0.01 0.1} {0.001 0.01} {0.01 0.5} {0.001 0.3} 0.1 0.3 0.001 {vl_inv_1 A max_transition}
    "max_capacitance the least load" {0.01 0.5} {0.001 0.3} {0.01 0.1} {0.001 0.01} 0.5 0.001 0.001 {vl_inv_1 Y max_capacitance}
    "max_capacitance the second table's greatest" {0.01 0.5} {0.001 0.3} {0.01 0.1} {0.001 0.01} 0.5 0.01 0.001 {vl_inv_1 Y max_capacitance}
    "min_capacitance the greatest load" {0.01 0.5} {0.002 0.3} {0.01 0.1} {0.001 0.01} 0.5 0.3 0.3 {vl_inv_1 Y min_capacitance}
    "min_capacitance the first table's least" {0.01 0.5} {0.002 0.3} {0.01 0.1} {0.001 0.01} 0.5 0.3 0.002 {vl_inv_1 Y min_capacitance}
    "limits swapped: max 0.001, min 0.3" {0.01 0.5} {0.001 0.3} {0.01 0.1} {0.001 0.01} 0.5 0.001 0.3 {vl_inv_1 Y m(ax|in)_capacitance}
} {
    verdict "made up, $what" [mkcell $s1 $l1 $s2 $l2 $mt $maxc $minc] $typ $want
}
verdict "default_max_transition the least slew" [regsub {default_max_transition : [0-9.]+;} $base {default_max_transition : 0.0186;}] $typ {^default_max_transition}
verdict "vl_inv_1's area doubled" [regsub {(cell \(vl_inv_1\) \{\s*area : )[0-9.]+;} $base {\114.5152;}] $typ {^vl_inv_1 area}
verdict "vl_inv_1's area missing" [regsub {(cell \(vl_inv_1\) \{)\s*area : [0-9.]+;} $base {\1}] $typ {^vl_inv_1 area: missing}
verdict "vl_inv_1's max_transition garbled" [regsub {(pin \(A\) \{[^\}]*max_transition : )[0-9.]+;} $base {\12.5q;}] $typ {vl_inv_1 A max_transition 2\.5q}
verdict "vl_rx_1's A an output" [regsub {(cell \(vl_rx_1\).*?pin \(A\) \{\s*direction : )input;} $base {\1output;}] $typ {^vl_rx_1 A direction output|vl_rx_1 A: no table|vl_rx_1 A (max|min)_capacitance}
verdict "vl_inv_1's sense positive" [regsub {(cell \(vl_inv_1\).*?timing_sense : )negative_unate;} $base {\1positive_unate;}] $typ {^vl_inv_1 Y timing_sense}
verdict "the kit's slew thresholds not ours" [regsub {slew_lower_threshold_pct_rise : 20;} $base {slew_lower_threshold_pct_rise : 10;}] $typ {slew_lower_threshold_pct_rise}
verdict "a min_capacitance on vl_wdrv_1's line" [regsub {(cell \(vl_wdrv_1\).*?max_capacitance : [0-9.]+;)} $base "\\1\n      min_capacitance : 0.0667161;"] $typ {vl_wdrv_1 Y: min_capacitance .* line driver}
verdict "VDD's voltage_map at 1.08 V" [regsub {voltage_map \(VDD, [0-9.]+\);} $base {voltage_map (VDD, 1.08);}] $typ {voltage_map \(VDD}
verdict "operating_conditions at 125 C" [regsub {(operating_conditions \(\w+\) \{\s*process : 1;\s*temperature : )25;} $base {\1125;}] $typ {operating_conditions temperature}
verdict "vl_tap usable" [regsub {(cell \(vl_tap\) \{\s*area : [0-9.]+;\s*dont_touch : true;\s*dont_use : )true;} $base {\1false;}] $typ {^vl_tap dont_use false}
verdict "vl_inv_1 dont_use" [regsub {(cell \(vl_inv_1\) \{\s*area : [0-9.]+;)} $base "\\1\n    dont_use : true;"] $typ {^vl_inv_1 dont_use true}
verdict "vl_inv_1's leakage from VSS" [regsub {(cell \(vl_inv_1\).*?leakage_power \(\) \{[^\}]*related_pg_pin : )VDD;} $base {\1VSS;}] $typ {^vl_inv_1 leakage_power: related_pg_pin}
verdict "vl_inv_1's arc a rising edge" [regsub {(cell \(vl_inv_1\).*?timing_type : )combinational;} $base {\1rising_edge;}] $typ {^vl_inv_1 Y timing_type rising_edge}
verdict "vl_inv_1 dropped" [regsub {\n  cell \(vl_inv_1\) \{.*?\n  \}\n} $base "\n"] $typ {vl_inv_1: a logic cell not in the Liberty}
verdict "an empty file" "" $typ {could not run|no table|missing|not in the Liberty|delay_model|operating_conditions groups}
finish
