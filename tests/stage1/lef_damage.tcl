# The LEF check must catch a signal pin moved off its shape: a copy of the LEF with vl_inv_1 pin A
# shifted 0.5 um right goes through the same script (scripts/lef_pins.py) as lef_pins.tcl.
# Passes only if the moved pin is reported and the undamaged pin A is not.
source $env(REPO)/tests/lib.tcl
kit::require magicrc
set lef [built lib/vireo_link.lef]
built gds
set f [open $lef]; set t [read $f]; close $f
# the RECT lines of PIN A inside MACRO vl_inv_1 only
if {![regexp {(MACRO vl_inv_1\n.*?  PIN A\n.*?)(  END A\n)} $t -> pin]} { puts "FAIL: no vl_inv_1 pin A in $lef"; exit 1 }
set moved [join [lmap l [split $pin \n] {
    if {[regexp {^(\s*RECT) (\S+) (\S+) (\S+) (\S+) ;$} $l -> k x1 y1 x2 y2]} {
        set l [format "%s %.3f %s %.3f %s ;" $k [expr {$x1 + 0.5}] $y1 [expr {$x2 + 0.5}] $y2]
    }
    set l
}] \n]
check {$moved ne $pin} "damage did not change pin A"
set f [open damaged.lef w]; puts -nonewline $f [string map [list $pin $moved] $t]; close $f
foreach {tag l} [list clean $lef damaged [pwd]/damaged.lef] {
    set rc($tag) [catch {exec $py $repo/scripts/lef_pins.py $l $build/gds 2>@1} out($tag)]
    regsub {\nchild process exited abnormally$} $out($tag) {} out($tag)
    set hitA($tag) [regexp -line {^vl_inv_1 A: } $out($tag)]
    puts "$tag: exit $rc($tag)\n$out($tag)"
}
check {!$hitA(clean)} "undamaged LEF already reports pin A: the damage proves nothing"
check {$hitA(damaged) && $rc(damaged) == 1} "pin A moved 0.5 um was not caught by scripts/lef_pins.py"
finish
