# needs: ext
# The current-mode cells (cells/vl_wdrv_1, vl_sdrv_1, vl_rx_1) against what their .cms.tcl state, on
# the extracted netlists of the build (build/ext, link/cms.tcl: DC operating points, every link corner):
# - the pair on the reference wire, every length: the far end's settled swing and centre in the
#   receiver's stated window (vl_rx_1.cms.tcl);
# - the transmitter (vl_wdrv_1 and vl_sdrv_1 on one line, issue 8) likewise: the strong driver lets
#   go once the line has crossed its threshold, so the settled swing is the weak driver's;
# - the weak driver unterminated: its levels in its stated window (vl_wdrv_1.cms.tcl);
# - each window tried just past and just inside both of its ends;
# - planted faults, each a damaged copy of a .mag through extraction: one pull-up limiter of the
#   driver shorted (its gate cut off the diffusion) must fail the level check; the receiver's
#   termination cut from the line (the shorted inverter's drains detached: its input no longer tied
#   to its output) must fail the swing check.
# - the strong driver vl_sdrv_1: its feedback inverter cut from the line, and its NAND and NOR outputs
#   exchanged at the pair's gates (damaged copies through extraction) must each fail the swing check.
# (DRC, LVS, LEF and pin access of the library's cells: the tests every cell goes through.)
source $env(REPO)/tests/lib.tcl
kit::require magicrc mosmodels spiceinit drc netgen
source $repo/link/bench.tcl
source $repo/link/cms.tcl
set cms::simdir [pwd]/sim
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc spit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }
# the library's cells in folder dir, one cell's .mag edited (pattern -> replacement pairs, each must
# apply); returns the folder
proc cellsdir {dir cell edits} {
    global repo
    cellcopy $dir
    set t [slurp $dir/$cell/$cell.mag]
    foreach {a b} $edits {
        if {[string first $a $t] < 0} { puts "FAIL: damage pattern not found: $a"; exit 1 }
        set t [string map [list $a $b] $t]
    }
    spit $dir/$cell/$cell.mag $t
    return [file normalize $dir]
}
# extract one cell from folder cells into ext_<tag>/; returns the simulation netlist
proc extracted {cells c tag} {
    global repo
    set here [pwd]; file mkdir ext_$tag; cd ext_$tag
    catch {magic $repo/scripts/extract.tcl CELL $c CELLS_DIR $cells}
    cd $here
    return [file normalize ext_$tag/$c.pex.spice]
}
set net {}
foreach c {vl_wdrv_1 vl_sdrv_1 vl_rx_1} { dict set net $c [built ext/$c/$c.pex.spice] }
foreach c {vl_wdrv_1 vl_rx_1} { set st($c) [slurp $repo/cells/$c/$c.cms.tcl] }
set sw [dict get [regsub -all -line {^\s*#.*$} $st(vl_rx_1) ""] swing]
set lv [dict get [regsub -all -line {^\s*#.*$} $st(vl_wdrv_1) ""] levels]

# the checks on a driver and a receiver netlist: the failures
proc swing {drv rx tag} {
    global sw
    set bad {}
    foreach corner [dict keys $link::corners] {
        set vt [dict get [cms::vm $rx $corner vm/$tag/$corner 0] vterm]
        foreach len $wire::lengths {
            set o [cms::op [lb::cmsline $drv $rx $len $corner -split 1] $corner op/$tag/$len/$corner]
            set lo [dict get $o 0 far]; set hi [dict get $o 1 far]
            set why [cms::swing_ok $lo $hi $vt [dict get $sw pp] [dict get $sw centre]]
            puts [format "%-8s %-16s %d um: far end %.4f / %.4f V, termination %.4f V%s" $tag $corner $len $lo $hi $vt [expr {[llength $why] ? ": [join $why {; }]" : ""}]]
            lappend bad {*}[lmap w $why {string cat "$corner $len um: $w"}]
        }
    }
    return $bad
}
proc levels {drv tag} {
    global lv
    set bad {}
    set C [expr {[wire::c] * [dict get $lv cap_um] * 1e-3}]
    set t [dict get $lv t]
    foreach corner [dict keys $link::corners] {
        set vdd [lindex [dict get $link::corners $corner] 1]
        set u [cms::unloaded $drv $corner un/$tag/$corner $C [list $t]]
        set lo [dict get $u tr0 $t]; set hi [dict get $u tr1 $t]
        set why [cms::levels_ok $lo $hi $vdd [dict get $lv hi_below] [dict get $lv lo]]
        puts [format "%-8s %-16s unterminated on %.3f pF, %g ns: low %.3f V, high %.3f V%s" $tag $corner $C $t $lo $hi [expr {[llength $why] ? ": [join $why {; }]" : ""}]]
        lappend bad {*}[lmap w $why {string cat "$corner: $w"}]
    }
    return $bad
}
foreach x [swing [dict get $net vl_wdrv_1] [dict get $net vl_rx_1] cells] { fail "swing: $x" }
foreach x [swing [list [dict get $net vl_wdrv_1] [dict get $net vl_sdrv_1]] [dict get $net vl_rx_1] tx] { fail "transmitter swing: $x" }
foreach x [levels [dict get $net vl_wdrv_1] cells] { fail "levels: $x" }

# the windows at their ends (volts): 1 mV past fails, 1 mV inside passes
lassign [dict get $sw pp] p0 p1; set ce [dict get $sw centre]
foreach {what lo hi vt want} [list \
    "swing 1 mV under its minimum" 0.6 [expr {0.6 + $p0 - 0.001}] [expr {0.6 + ($p0 - 0.001) / 2}] fail \
    "swing 1 mV over its minimum"  0.6 [expr {0.6 + $p0 + 0.001}] [expr {0.6 + ($p0 + 0.001) / 2}] pass \
    "swing 1 mV over its maximum"  0.6 [expr {0.6 + $p1 + 0.001}] [expr {0.6 + ($p1 + 0.001) / 2}] fail \
    "swing 1 mV under its maximum" 0.6 [expr {0.6 + $p1 - 0.001}] [expr {0.6 + ($p1 - 0.001) / 2}] pass \
    "centre 1 mV past, above" 0.55 0.65 [expr {0.6 - $ce - 0.001}] fail  "centre 1 mV past, below" 0.55 0.65 [expr {0.6 + $ce + 0.001}] fail \
    "centre 1 mV inside, above" 0.55 0.65 [expr {0.6 - $ce + 0.001}] pass  "centre 1 mV inside, below" 0.55 0.65 [expr {0.6 + $ce - 0.001}] pass] {
    set got [expr {[llength [cms::swing_ok $lo $hi $vt [dict get $sw pp] $ce]] ? "fail" : "pass"}]
    check {$got eq $want} "swing window, $what: $got"
}
lassign [dict get $lv hi_below] h0 h1; lassign [dict get $lv lo] l0 l1
foreach {what lo hi want} [list \
    "high 1 mV nearer VDD than allowed" 0.4 [expr {1.2 - $h0 + 0.001}] fail  "high 1 mV inside, near" 0.4 [expr {1.2 - $h0 - 0.001}] pass \
    "high 1 mV further from VDD than allowed" 0.4 [expr {1.2 - $h1 - 0.001}] fail  "high 1 mV inside, far" 0.4 [expr {1.2 - $h1 + 0.001}] pass \
    "low 1 mV under" [expr {$l0 - 0.001}] 0.8 fail  "low 1 mV over its minimum" [expr {$l0 + 0.001}] 0.8 pass \
    "low 1 mV over" [expr {$l1 + 0.001}] 0.8 fail  "low 1 mV under its maximum" [expr {$l1 - 0.001}] 0.8 pass] {
    set got [expr {[llength [cms::levels_ok $lo $hi 1.2 [dict get $lv hi_below] [dict get $lv lo]]] ? "fail" : "pass"}]
    check {$got eq $want} "level window, $what: $got"
}

# planted faults
# the first pull-up limiter's gate taken off the pFET diffusion (kept below it, where it gates the
# nFET limiter): that finger's limiter is a piece of diffusion, shorted drain to source
set d [cellsdir dmg_limiter vl_wdrv_1 {"rect 335 64 361 940" "rect 335 64 361 600"}]
set bad [levels [extracted $d vl_wdrv_1 limiter] limiter]
puts "limiter shorted: [expr {[llength $bad] ? "caught: [join $bad {; }]" : "NOT caught"}]"
check {[llength $bad]} "a shorted limiter passed the level check"
# the termination's drains cut from the line: both A risers split into the n-contact, the middle (the
# gates' contacts, the pin and the bar joining the two risers) and the p-contact pieces; the pin's
# labels moved to the middle pieces
set cut {}
foreach x {156 360} {
    set x2 [expr {$x + 32}]
    lappend cut "rect $x 234 $x2 682" "rect $x 234 $x2 306\nrect $x 326 $x2 534\nrect $x 570 $x2 682" \
        "rlabel metal1 $x 234 $x2 682 0 A" "rlabel metal1 $x 326 $x2 534 0 A"
}
set d [cellsdir dmg_diode vl_rx_1 $cut]
set bad [swing [dict get $net vl_wdrv_1] [extracted $d vl_rx_1 diode] diode]
puts "termination cut: [expr {[llength $bad] ? "caught: [lindex $bad 0]" : "NOT caught"}]"
check {[llength $bad]} "a receiver whose termination is cut from the line passed the swing check"
# the strong driver's feedback inverter cut from the line (the Metal1 joining its two gate pads to the
# Y bar removed: its input floats): the pair no longer lets go, and overdrives the line to a rail
set d [cellsdir dmg_fb vl_sdrv_1 [list "rect 103 318 135 586\n" "" "rlabel metal1 103 318 135 586 0 Y\nport 2 nsew signal output\n" ""]]
set bad [swing [list [dict get $net vl_wdrv_1] [extracted $d vl_sdrv_1 fb]] [dict get $net vl_rx_1] fbcut]
puts "feedback input cut: [expr {[llength $bad] ? "caught: [lindex $bad 0]" : "NOT caught"}]"
check {[llength $bad]} "a strong driver whose feedback inverter is cut from the line passed the swing check"
# the NAND and NOR outputs exchanged at the strong pair's gates: the gp strap's contact joined to the
# NOR's output (Metal1), the gn strap's to the NAND's (a Metal2 jumper, the damaged copy need not be
# DRC-clean): with the input steady both halves of the pair conduct, and the line sits off centre
set d [cellsdir dmg_swap vl_sdrv_1 [list \
    "rect 927 536 1099 568\n" "rect 927 536 1000 568\nrect 975 332 1000 568\n" \
    "rect 927 332 1415 364\n" "rect 975 332 1415 364\nrect 927 332 969 364\n" \
    "<< via1 >>\n" "<< via1 >>\nrect 928 328 968 368\nrect 1063 600 1103 640\n" \
    "<< metal2 >>\n" "<< metal2 >>\nrect 920 320 976 376\nrect 928 328 968 640\nrect 928 600 1103 640\nrect 1054 592 1112 648\n"]]
set bad [swing [list [dict get $net vl_wdrv_1] [extracted $d vl_sdrv_1 swap]] [dict get $net vl_rx_1] swap]
puts "NAND and NOR outputs exchanged: [expr {[llength $bad] ? "caught: [lindex $bad 0]" : "NOT caught"}]"
check {[llength $bad]} "a strong driver with its NAND and NOR outputs exchanged passed the swing check"
finish
