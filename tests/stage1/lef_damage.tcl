# needs: gds lef
# The LEF check must catch a signal pin moved off its shape: copies of the LEF with vl_inv_1 pin A
# shifted right by 0.5 um, by one Magic grid step (0.005 um) and by one database unit (0.001 um) go
# through the same script (scripts/lef_pins.py) as lef_pins.tcl.  Each must be reported (for pin A
# alone), and the undamaged LEF must not report pin A.  And a PORT of two pieces of metal (vl_rx_1's
# A with the bar joining its columns taken out) must be reported as such.
source $env(REPO)/tests/lib.tcl
kit::require magicrc
set lef [built lib/vireo_link.lef]
built gds
set f [open $lef]; set t [read $f]; close $f
# the RECT lines of PIN A inside MACRO vl_inv_1 only
if {![regexp {(MACRO vl_inv_1\n.*?  PIN A\n.*?)(  END A\n)} $t -> pin]} { puts "FAIL: no vl_inv_1 pin A in $lef"; exit 1 }
proc pins {tag l} {
    global py repo build
    set rc [catch {exec $py $repo/scripts/lef_pins.py $l $build/gds 2>@1} out]
    regsub {\nchild process exited abnormally$} $out {} out
    puts "$tag: exit $rc\n$out"
    return [list $rc [regexp -line {^vl_inv_1 A: } $out] [regexp -line {^vl_inv_1 [^A]} $out]]
}
lassign [pins clean $lef] rc hitA other
check {!$hitA && $rc == 0} "undamaged LEF already reports pin A: the damage proves nothing"
foreach dx {0.5 0.005 0.001} {
    set moved [join [lmap l [split $pin \n] {
        if {[regexp {^(\s*RECT) (\S+) (\S+) (\S+) (\S+) ;$} $l -> k x1 y1 x2 y2]} {
            set l [format "%s %.3f %s %.3f %s ;" $k [expr {$x1 + $dx}] $y1 [expr {$x2 + $dx}] $y2]
        }
        set l
    }] \n]
    check {$moved ne $pin} "damage by $dx um did not change pin A"
    set f [open damaged_$dx.lef w]; puts -nonewline $f [string map [list $pin $moved] $t]; close $f
    lassign [pins "shifted $dx um" [pwd]/damaged_$dx.lef] rc hitA other
    check {$hitA && !$other && $rc == 1} "pin A moved $dx um was not caught (alone) by scripts/lef_pins.py"
}
# A PORT of several pieces: vl_rx_1's A without the Metal1 bar that joins its two drain columns (the
# rect reaching from one to the other), as the pin was before the bar was drawn: the two columns
# then meet only through gate poly (Magic writes each column in pieces around the bar), and the
# check must say the PORT is not one piece
if {![regexp {(MACRO vl_rx_1\n.*?  PIN A\n.*?)(  END A\n)} $t -> rpin]} { puts "FAIL: no vl_rx_1 pin A in $lef"; exit 1 }
set cut [join [lmap l [split $rpin \n] {
    if {[regexp {^\s*RECT (\S+) \S+ (\S+) \S+ ;$} $l -> x1 x2] && $x1 < 1.0 && $x2 > 1.7} continue
    set l
}] \n]
check {$cut ne $rpin} "vl_rx_1 pin A holds no rect joining its two columns"
set f [open islands.lef w]; puts -nonewline $f [string map [list $rpin $cut] $t]; close $f
set rc [catch {exec $py $repo/scripts/lef_pins.py [pwd]/islands.lef $build/gds 2>@1} out]
puts "vl_rx_1 A without its joining bar: exit $rc\n$out"
check {$rc == 1 && [regexp -line {^vl_rx_1 A: PORT 1 is ([2-9]|\d\d+) pieces of metal} $out]} "vl_rx_1 A as two islands was not reported as a PORT of several pieces"
catch {exec $py $repo/scripts/lef_pins.py $lef $build/gds 2>@1} out
check {![regexp -line {^vl_rx_1 A: PORT} $out]} "the undamaged LEF already reports a PORT of vl_rx_1 A"
finish
