# needs: lef ext
# What the LEF states about each pin agrees with the other views: every PIN of every MACRO in
# lib/vireo_link.lef (committed) and build/lib/vireo_link.lef (regenerated) has a DIRECTION and a USE;
# DIRECTION is the .mag port class (input INPUT, output OUTPUT, bidirectional INOUT), the Verilog
# module's port direction and the committed typical Liberty's pin direction (signal pins); USE is the
# .mag port use (signal SIGNAL, power POWER, ground GROUND) and the Liberty's pg_type (primary_power
# POWER, primary_ground GROUND); SHAPE ABUTMENT stands exactly where the .mag port says abutment; the
# LEF's pins are the .mag's ports.  A router reads direction and use from the LEF alone (OpenROAD:
# dbITerm's io type), so a pin the other views call an input must be one here.  The antenna areas a
# router's antenna check reads: ANTENNAGATEAREA the gate area on the pin's net (the sum of W x L x m of
# the CDL's devices gated by it: the hand-written schematic, which LVS holds to the layout),
# ANTENNADIFFAREA the diffusion on it (the sum of the extraction's ad and as of the terminals on it),
# each within its print (1e-6 um2), stated exactly where the area is not zero.
# Damage that must fail (each on a copy): the case c-lef-direction (tests/fixtures/c-lef-direction: the
# LEF writer swaps DIRECTION INPUT and OUTPUT; done to a copy of scripts/lef.tcl run in Magic, whose LEF
# must fail on every signal pin, while the unpatched copy's passes); and in LEF text, one pin's
# direction flipped, its DIRECTION dropped, a garbled DIRECTION, a USE changed, a USE dropped, an
# ABUTMENT shape dropped and one added, an antenna area doubled, dropped, stated where there is none,
# a PIN dropped, the file missing.
source $env(REPO)/tests/lib.tcl
kit::require magicrc
proc slurp {p} { set f [open $p]; set t [read $f]; close $f; return $t }
dict for {n v} $kit::corners { if {[lindex $v 0] eq "mos_tt"} { set corner $n } }

# --- the other views: cell -> pin -> {dir use abut} --------------------------------------------------------
set W {}
set libt [slurp $repo/lib/vireo_link_$corner.lib]
foreach d [lsort [glob -type d $repo/cells/*]] {
    set c [file tail $d]
    set mag [slurp $d/$c.mag]
    # (a port drawn in several labels: each must say the same; abutment if any label's does)
    if {[catch {magports $mag} mp]} { fail "$c.mag: $mp"; continue }
    dict for {n v} $mp {
        lassign $v use cls ab
        dict set W $c $n mag [list [dict get {input INPUT output OUTPUT bidirectional INOUT} $cls] [string toupper $use] $ab]
    }
    foreach {- io p} [regexp -all -inline {(input|output)\s+(\w+)} [slurp $d/$c.v]] { dict set W $c $p verilog [string toupper $io] }
}
# the antenna areas (um2) of each signal net: gate from the CDL, diffusion from the extraction
proc si {v} {
    if {![regexp {^([-0-9.eE+]+)([a-zA-Z]*)$} $v -> n u] || ![dict exists {"" 1 u 1e-6 p 1e-12 n 1e-9 f 1e-15 m 1e-3} [string tolower $u]]} { error "not a value: $v" }
    expr {$n * [dict get {"" 1 u 1e-6 p 1e-12 n 1e-9 f 1e-15 m 1e-3} [string tolower $u]]}
}
proc devices {text} {
    # {d g s params} of every MOS device statement (M, or X with w= and l=)
    set D {}
    foreach s [spice::statements $text] {
        set w [regexp -all -inline {\S+} [lindex $s 2]]
        if {![regexp -nocase {^[MX]} [lindex $w 0]]} continue
        set P {}; foreach x [lrange $w 6 end] { if {[regexp {^(\w+)=(\S+)$} $x -> k v]} { dict set P [string tolower $k] $v } }
        if {![dict exists $P w] || ![dict exists $P l]} continue
        lappend D [list {*}[lrange $w 1 3] $P]
    }
    return $D
}
foreach c [dict keys $W] {
    if {[catch {
        foreach d [devices [slurp $repo/cells/$c/$c.cdl]] {
            lassign $d - g - P
            set m [expr {[dict exists $P m] ? [dict get $P m] : 1}]
            dict set W $c $g gate [expr {([dict exists $W $c $g gate] ? [dict get $W $c $g gate] : 0) + [si [dict get $P w]] * [si [dict get $P l]] * $m * 1e12}]
        }
        foreach d [devices [slurp [built ext/$c/$c.lvs.spice]]] {
            lassign $d dn - sn P
            foreach {n k} [list $dn ad $sn as] {
                if {![dict exists $P $k]} continue
                dict set W $c $n diff [expr {([dict exists $W $c $n diff] ? [dict get $W $c $n diff] : 0) + [si [dict get $P $k]] * 1e12}]
            }
        }
    } e]} { fail "$c: the antenna areas could not be read: $e" }
}
if {[catch {
    source $repo/tests/libread.tcl
    foreach cg [lr::groups [lindex [lr::groups $libt library] 0 1] cell] {
        lassign $cg c ct
        foreach g [lr::groups $ct pin] { dict set W $c [lindex $g 0] liberty [string toupper [lr::attr [lindex $g 1] direction]] }
        foreach g [lr::groups $ct pg_pin] { dict set W $c [lindex $g 0] libuse [dict get {primary_power POWER primary_ground GROUND} [lr::attr [lindex $g 1] pg_type]] }
    }
} e]} { fail "the Liberty could not be read: $e"; finish }

# --- the judge --------------------------------------------------------------------------------------------
proc faults {leftext} {
    global W
    set E {}
    set seen {}
    foreach {- c body} [regexp -all -inline {\nMACRO (\w+)\n(.*?)\nEND \1\n} $leftext] {
        dict set seen $c 1
        if {![dict exists $W $c]} { lappend E "$c: a MACRO with no cell folder"; continue }
        set pins {}
        foreach {- p pb} [regexp -all -inline {\n  PIN (\S+)\n(.*?)\n  END \1(?=\n|$)} "\n$body"] {
            dict set pins $p 1
            if {![dict exists $W $c $p mag]} { lappend E "$c PIN $p: no such port in $c.mag"; continue }
            lassign [dict get $W $c $p mag] md mu ma
            set dir [expr {[regexp -line {^\s*DIRECTION\s+(\S+)\s*;} $pb -> x] ? $x : ""}]
            set use [expr {[regexp -line {^\s*USE\s+(\S+)\s*;} $pb -> x] ? $x : ""}]
            set ab [regexp -line {^\s*SHAPE\s+ABUTMENT\s*;} $pb]
            if {$dir eq ""} { lappend E "$c PIN $p: no DIRECTION" } else {
                set others [list "the .mag port" $md]
                if {[dict exists $W $c $p verilog]} { lappend others "the Verilog module" [dict get $W $c $p verilog] }
                if {[dict exists $W $c $p liberty]} { lappend others "the Liberty" [dict get $W $c $p liberty] }
                foreach {who want} $others { if {$dir ne $want} { lappend E "$c PIN $p: DIRECTION $dir, $who says $want" } }
            }
            if {$use eq ""} { lappend E "$c PIN $p: no USE" } else {
                set others [list "the .mag port" $mu]
                if {[dict exists $W $c $p libuse]} { lappend others "the Liberty's pg_type" [dict get $W $c $p libuse] } elseif {[dict exists $W $c $p liberty]} { lappend others "the Liberty" SIGNAL }
                foreach {who want} $others { if {$use ne $want} { lappend E "$c PIN $p: USE $use, $who says $want" } }
            }
            if {$ab != $ma} { lappend E "$c PIN $p: [expr {$ab ? "SHAPE ABUTMENT" : "no SHAPE ABUTMENT"}], the .mag port [expr {$ma ? "says" : "does not say"}] abutment" }
            if {$mu eq "SIGNAL"} {
                foreach {k key who} {ANTENNAGATEAREA gate "the CDL's gates" ANTENNADIFFAREA diff "the extraction's diffusion"} {
                    set want [expr {[dict exists $W $c $p $key] ? [dict get $W $c $p $key] : 0}]
                    set has [regexp -line "^\\s*$k\\s+(\\S+)\\s*;" $pb -> x]
                    if {!$has && $want > 0} { lappend E [format "%s PIN %s: no %s, %s on it %.6f um2" $c $p $k $who $want] }
                    if {$has && (![string is double -strict $x] || abs($x - $want) > 1e-6 + 1e-6 * $want)} { lappend E [format "%s PIN %s: %s %s, %s on it %.6f um2" $c $p $k $x $who $want] }
                }
            }
        }
        dict for {p v} [dict get $W $c] { if {[dict exists $v mag] && ![dict exists $pins $p]} { lappend E "$c: port $p has no PIN" } }
    }
    foreach c [dict keys $W] { if {![dict exists $seen $c]} { lappend E "$c: no MACRO" } }
    return $E
}
proc verdict {what text want} {
    if {[catch {faults $text} E]} { set E [list "the check could not run: $E"] }
    if {$want eq ""} { check {![llength $E]} "$what: [join $E {; }]" } else {
        check {[llength $E] && [llength [lsearch -all -not -regexp $E $want]] == 0} "$what: expected faults matching `$want' alone, got: [join $E {; }]"
    }
    set shown [join [lrange $E 0 4] {; }]; if {[llength $E] > 5} { append shown "; ... ([llength $E] in all)" }
    puts "$what: [expr {[llength $E] ? $shown : "every pin agrees"}]"
    return $E
}

set lef [slurp $repo/lib/vireo_link.lef]
verdict "lib/vireo_link.lef (committed)" $lef ""
verdict "build/lib/vireo_link.lef (regenerated)" [slurp [built lib/vireo_link.lef]] ""

# --- c-lef-direction: the writer patched on a copy, run in Magic ------------------------------------------------
file mkdir copy
foreach d {scripts tech cells} { file copy -force $repo/$d copy/ }
set signal 0
dict for {c ps} $W { dict for {p v} $ps { if {[dict exists $v mag] && [lindex [dict get $v mag] 1] eq "SIGNAL"} { incr signal } } }
foreach {case patch want} {none "" "" c-lef-direction direction.patch {PIN \S+: DIRECTION (INPUT|OUTPUT), the}} {
    if {$patch ne ""} {
        if {[catch {patch_by_content $repo/tests/fixtures/$case/$patch scripts/lef.tcl [slurp $repo/scripts/lef.tcl]} t]} { fail "$case: $t"; continue }
        set h [open copy/scripts/lef.tcl w]; puts -nonewline $h $t; close $h
    }
    set out [file normalize out_$case]; file mkdir $out
    catch {magic [file normalize copy/scripts/lef.tcl] OUTDIR $out} log
    if {![file exists $out/vireo_link.lef]} { fail "$case: the LEF writer wrote no LEF: [lrange [split $log \n] end-3 end]"; continue }
    set E [verdict [expr {$patch eq "" ? "the writer's copy, unpatched" : "$case (the writer swaps INPUT and OUTPUT)"}] [slurp $out/vireo_link.lef] $want]
    if {$patch ne ""} {
        set named [llength [lsort -unique [lmap e $E { if {![regexp {^(\S+ PIN \S+):} $e -> x]} continue; set x }]]]
        check {$named == $signal} "$case: $named pins named, the cells have $signal signal pins"
    }
}

# --- damage in LEF text ---------------------------------------------------------------------------------
# vl_inv_1's PIN p block changed by a regsub
proc inpin {text p re sub} {
    regexp -indices {\nMACRO vl_inv_1\n.*?\nEND vl_inv_1\n} $text m
    set mac [string range $text {*}$m]
    regexp -indices "\n  PIN $p\n.*?\n  END $p\n" $mac pm
    set pin [string range $mac {*}$pm]
    if {![regsub -line -- $re $pin $sub pin2]} { fail "damage: `$re' not in vl_inv_1 PIN $p"; return $text }
    string replace $text {*}$m [string replace $mac {*}$pm $pin2]
}
verdict "vl_inv_1 A: DIRECTION OUTPUT" [inpin $lef A {DIRECTION INPUT ;} {DIRECTION OUTPUT ;}] {^vl_inv_1 PIN A: DIRECTION OUTPUT}
verdict "vl_inv_1 Y: DIRECTION INOUT" [inpin $lef Y {DIRECTION OUTPUT ;} {DIRECTION INOUT ;}] {^vl_inv_1 PIN Y: DIRECTION INOUT}
verdict "vl_inv_1 A: no DIRECTION" [inpin $lef A {^\s*DIRECTION INPUT ;\n} {}] {^vl_inv_1 PIN A: no DIRECTION}
verdict "vl_inv_1 A: DIRECTION garbled" [inpin $lef A {DIRECTION INPUT ;} {DIRECTION INPUTX ;}] {^vl_inv_1 PIN A: DIRECTION INPUTX}
verdict "vl_inv_1 A: USE POWER" [inpin $lef A {USE SIGNAL ;} {USE POWER ;}] {^vl_inv_1 PIN A: USE POWER}
verdict "vl_inv_1 VDD: USE GROUND" [inpin $lef VDD {USE POWER ;} {USE GROUND ;}] {^vl_inv_1 PIN VDD: USE GROUND}
verdict "vl_inv_1 Y: no USE" [inpin $lef Y {^\s*USE SIGNAL ;\n} {}] {^vl_inv_1 PIN Y: no USE}
verdict "vl_inv_1 VSS: no SHAPE ABUTMENT" [inpin $lef VSS {^\s*SHAPE ABUTMENT ;\n} {}] {^vl_inv_1 PIN VSS: no SHAPE ABUTMENT}
verdict "vl_inv_1 A: SHAPE ABUTMENT" [inpin $lef A {(USE SIGNAL ;)} "\\1\n    SHAPE ABUTMENT ;"] {^vl_inv_1 PIN A: SHAPE ABUTMENT}
regexp {\nMACRO vl_inv_1\n.*?\nEND vl_inv_1\n} $lef mac
regexp {\n  PIN Y\n.*?\n  END Y\n} $mac pin
verdict "vl_inv_1 A: ANTENNAGATEAREA doubled" [inpin $lef A {ANTENNAGATEAREA 0\.241800 ;} {ANTENNAGATEAREA 0.483600 ;}] {^vl_inv_1 PIN A: ANTENNAGATEAREA 0\.4836}
verdict "vl_inv_1 Y: ANTENNADIFFAREA dropped" [inpin $lef Y {^\s*ANTENNADIFFAREA [0-9.]+ ;\n} {}] {^vl_inv_1 PIN Y: no ANTENNADIFFAREA}
verdict "vl_inv_1 Y: an ANTENNAGATEAREA where no gate is" [inpin $lef Y {(USE SIGNAL ;)} "\\1\n    ANTENNAGATEAREA 0.100000 ;"] {^vl_inv_1 PIN Y: ANTENNAGATEAREA 0\.1}
verdict "vl_inv_1 Y: PIN dropped" [string map [list $mac [string map [list $pin "\n"] $mac]] $lef] {^vl_inv_1: port Y has no PIN}
verdict "vl_inv_1: MACRO dropped" [regsub {\nMACRO vl_inv_1\n.*?\nEND vl_inv_1\n} $lef "\n"] {^vl_inv_1: no MACRO}
verdict "an empty file" "" {no MACRO}
finish
