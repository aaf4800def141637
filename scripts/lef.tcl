# Magic: the library LEF (every cell, pins on Metal1, no GatPoly in pins) and the site LEF.
# env: OUTDIR.  Writes OUTDIR/vireo_link.lef and OUTDIR/<site>.lef, or neither: every macro must
# carry a PIN for each port its .mag declares.
set top [file dirname [file dirname [file normalize [info script]]]]
source $top/tech/template.tcl
source $top/tech/kit.tcl
source $top/scripts/magic_load.tcl
set cdir [expr {[info exists env(CELLS_DIR)] ? $env(CELLS_DIR) : "$top/cells"}]
set out $env(OUTDIR)
file mkdir $out/macros
foreach f [list vireo_link.lef $tpl::site.lef] { file delete -force $out/$f }
set site [open $out/$tpl::site.lef.part w]
puts $site "VERSION 5.7 ;\nBUSBITCHARS \"\[\]\" ;\nDIVIDERCHAR \"/\" ;\n"
puts $site "SITE $tpl::site\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE [format %.3f $tpl::site_w] BY [format %.3f $tpl::row_h] ;\nEND $tpl::site\n\nEND LIBRARY"
close $site
set lib [open $out/vireo_link.lef.part w]
puts $lib "VERSION 5.7 ;\nBUSBITCHARS \"\[\]\" ;\nDIVIDERCHAR \"/\" ;\n"
foreach dir [lsort [glob -type d $cdir/*]] {
    set c [file tail $dir]
    set mag [vl_load $cdir $c]
    lef write $out/macros/$c.lef -nomaster
    # keep the MACRO ... END <cell> block of Magic's one-cell file
    vl_written $out/macros/$c.lef
    set f [open $out/macros/$c.lef]; set t [read $f]; close $f
    if {![regexp "(MACRO $c\n.*END $c\n)" $t -> m]} { vl_die "$out/macros/$c.lef: no MACRO $c" }
    # the ports: each rlabel followed by a port line in the .mag
    set f [open $mag]; set ml [split [read $f] \n]; close $f
    set ports {}
    foreach a [lrange $ml 0 end-1] b [lrange $ml 1 end] {
        if {[lindex $a 0] eq "rlabel" && [lindex $b 0] eq "port"} { lappend ports [lindex $a end] }
    }
    if {![llength $ports]} { vl_die "$mag: no ports" }
    foreach p [lsort -unique $ports] {
        if {![regexp -line "^  PIN $p\$" $m]} { vl_die "$mag: port $p has no PIN in the LEF Magic wrote" }
    }
    puts $lib $m
}
puts $lib "END LIBRARY"
close $lib
foreach f [list vireo_link.lef $tpl::site.lef] { file rename -force $out/$f.part $out/$f }
quit -noprompt
