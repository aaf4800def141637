#!/usr/bin/env tclsh
# Pin access: every signal pin of every LEF macro can be reached from a Metal2 track.  A pin is
# reachable when some Via1 at x = m2_offset + k*m2_pitch (a Metal2 track) and y = k*m1_pitch
# (a Metal1 track) has its Metal1 landing (tpl::via1_land, w x h, either orientation) wholly inside
# one Metal1 RECT of that pin.  Power pins (USE POWER/GROUND) are reached by the rails instead.
# usage: tclsh scripts/pin_access.tcl LIB.lef [M2_OFFSET]    prints one line per pin; exit 0 all
# reachable, 1 not.  M2_OFFSET (um) in place of tpl::m2_offset: another flow's Metal2 grid (the kit's
# tech LEF gives 0).
set top [file dirname [file dirname [file normalize [info script]]]]
source $top/tech/template.tcl
# everything in integer nanometres, so a landing that fits exactly is not lost to rounding
proc nm {v} { return [expr {round($v * 1000)}] }
set off [nm [expr {[llength $argv] > 1 ? [lindex $argv 1] : $tpl::m2_offset}]]; set xp [nm $tpl::m2_pitch]; set yp [nm $tpl::m1_pitch]
lassign [lmap v $tpl::via1_land {nm $v}] lw lh

# smallest track off + k*pitch >= lo; returns it if <= hi, else {}
proc track_in {lo hi off pitch} {
    set k [expr {int(ceil(double($lo - $off) / $pitch))}]
    set t [expr {$off + $k * $pitch}]
    return [expr {$t <= $hi ? $t : {}}]
}
# a Via1 centre for rect {x1 y1 x2 y2} (nm), or {} when no landing fits
proc landing {r} {
    global off xp yp lw lh
    lassign $r x1 y1 x2 y2
    foreach {w h} [list $lw $lh $lh $lw] {
        # half sizes are whole nm for the kit's 0.21 x 0.29; an odd size would need care
        if {$w % 2 || $h % 2} { error "via1_land $w x $h nm is not even" }
        set x [track_in [expr {$x1 + $w/2}] [expr {$x2 - $w/2}] $off $xp]
        set y [track_in [expr {$y1 + $h/2}] [expr {$y2 - $h/2}] 0 $yp]
        if {$x ne "" && $y ne ""} { return [list $x $y $w $h] }
    }
    return {}
}

set f [open [lindex $argv 0]]; set lef [read $f]; close $f
set macro {}; set pin {}; set sect {}; set layer {}
set pins {}     ;# list of {macro pin use rects}
foreach line [split $lef \n] {
    set t [string map {; { ; }} $line]
    switch -- [lindex $t 0] {
        MACRO { set macro [lindex $t 1]; set sect {} }
        PIN   { set pin [lindex $t 1]; set sect pin; set use {}; set rects {} }
        OBS   { set sect obs }
        USE   { if {$sect eq "pin"} { set use [lindex $t 1] } }
        LAYER { set layer [lindex $t 1] }
        RECT  {
            if {$sect eq "pin" && $layer eq "Metal1"} {
                set c [lrange $t 1 end]
                if {[lindex $c 0] eq "MASK"} { set c [lrange $c 2 end] }
                lappend rects [lmap v [lrange $c 0 3] {nm $v}]
            }
        }
        END   {
            if {$sect eq "pin" && [lindex $t 1] eq $pin} {
                lappend pins [list $macro $pin $use $rects]; set sect {}
            }
        }
    }
}
set bad 0; set n 0
foreach p $pins {
    lassign $p m pn use rects
    if {$use in {POWER GROUND}} continue
    incr n
    set hit {}
    foreach r $rects { if {[set hit [landing $r]] ne ""} break }
    if {$hit eq ""} {
        puts "$m $pn: no Via1 landing on a Metal2/Metal1 track crossing fits in [llength $rects] Metal1 rect(s) [join $rects {, }] (nm)"
        incr bad
    } else {
        lassign $hit x y w h
        puts "$m $pn: ok, Via1 at [format %.3f,%.3f [expr {$x/1000.0}] [expr {$y/1000.0}]], landing $w x $h nm"
    }
}
# a library with no signal pins at all would pass vacuously
if {!$n} { puts "no signal pins found"; exit 1 }
puts "$n signal pins, $bad unreachable"
exit [expr {$bad ? 1 : 0}]
