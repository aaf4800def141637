# needs: lef
# Every signal pin reachable from a Metal2 track through a Via1 on a Metal1 track
# (scripts/pin_access.tcl).  Damage: the same script on LEF copies where vl_inv_1 pin A is
# narrowed to 0.18 um (no landing fits either way) or shifted 0.1 um off the Metal2 track, and
# cut 1 nm short of the landing on either side (caught) or to its exact edge (passes).
source $env(REPO)/tests/lib.tcl
kit::require magicrc techlef
set lef [built lib/vireo_link.lef]
proc access_at {lef args} {
    global repo
    set rc [catch {exec tclsh $repo/scripts/pin_access.tcl $lef {*}$args 2>@1} out]
    regsub {\nchild process exited abnormally$} $out {} out
    return [list $rc $out]
}
proc access {lef} { return [access_at $lef] }
lassign [access $lef] rc out
puts $out
check {$rc == 0} "signal pins without Metal2 access (see above)"
check {[regexp -line {^vl_inv_1 A: ok} $out]} "pin A not reported reachable in the undamaged LEF"
# on the kit's own Metal2 grid (its tech LEF: PITCH 0.48, OFFSET 0), which a flow uses unless told
# otherwise: what is reachable there (README and docs/template.md state it: the views need our grid;
# their count is held to this one)
set tl [open [kit::path techlef]]; set tt [read $tl]; close $tl
if {![regexp {LAYER Metal2\s.*?PITCH\s+([0-9.]+)\s*;.*?OFFSET\s+([0-9.]+)\s*;.*?END Metal2} $tt -> kp ko]} { fail "no Metal2 PITCH and OFFSET in the kit's tech LEF" } else {
    check {abs($kp - $tpl::m2_pitch) < 1e-9} "the kit's Metal2 pitch $kp is not the template's $tpl::m2_pitch"
    lassign [access_at $lef $ko] rc0 out0
    set un [regexp -all -line -inline {^\S+ \S+: no Via1 landing} $out0]
    puts "on the kit's Metal2 grid (offset $ko): [llength $un] signal pins unreachable: [join [lmap u $un {string trimright [lrange $u 0 1] :}] {, }]"
    # what README.md and docs/template.md state of it: "N of the M signal pins"
    set nsig [llength [regexp -all -line -inline {^\S+ \S+: } $out0]]
    foreach doc {README.md docs/template.md} {
        set f [open $repo/$doc]; set dt [string map {\n " "} [read $f]]; close $f
        if {![regexp {(\d+) of the (\d+) signal pins hold no Via1 landing} $dt -> dn dm]} { fail "$doc: no statement `N of the M signal pins hold no Via1 landing'"; continue }
        check {$dn == [llength $un] && $dm == $nsig} "$doc: says $dn of the $dm signal pins are unreachable on the kit's grid; the check finds [llength $un] of $nsig"
    }
}

set f [open $lef]; set t [read $f]; close $f
set orig {RECT 0.120 1.600 0.360 3.000 ;}
if {![regexp {MACRO vl_inv_1\n.*?  PIN A\n.*?(RECT [^\n]*;)\n.*?  END A\n} $t -> r] || $r ne $orig} {
    # the damage is sized for this rect: if pin A changed, the damage must be redesigned
    puts "FAIL: vl_inv_1 pin A is '$r', damage was made for '$orig'"; exit 1
}
# and at the landing's edges: the 0.21 landing on the track at x = 0.24 spans 0.135 to 0.345, so a pin
# ending 1 nm short of either end must fail, and one ending exactly there must pass
foreach {tag new want} {
    narrowed {RECT 0.120 1.600 0.300 3.000 ;} 1  shifted {RECT 0.220 1.600 0.460 3.000 ;} 1
    right-1nm {RECT 0.120 1.600 0.344 3.000 ;} 1  right-at {RECT 0.120 1.600 0.345 3.000 ;} 0
    left-1nm {RECT 0.136 1.600 0.360 3.000 ;} 1   left-at {RECT 0.135 1.600 0.360 3.000 ;} 0
} {
    set f [open $tag.lef w]; puts -nonewline $f [string map [list $orig $new] $t]; close $f
    lassign [access [pwd]/$tag.lef] rc out
    puts "damage $tag: exit $rc\n$out"
    if {$want} {
        check {$rc == 1 && [regexp -line {^vl_inv_1 A: no Via1 landing} $out]} "pin A $tag was not caught"
    } else {
        check {$rc == 0 && [regexp -line {^vl_inv_1 A: ok} $out]} "pin A $tag (the landing fits exactly) was refused"
    }
}
finish
