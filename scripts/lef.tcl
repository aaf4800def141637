# Magic: the library LEF (every cell, pins on Metal1, no GatPoly in pins) and the site LEF.
# env: OUTDIR.  Writes OUTDIR/vireo_link.lef and OUTDIR/<site>.lef.
set top [file dirname [file dirname [file normalize [info script]]]]
source $top/tech/template.tcl
set cdir [expr {[info exists env(CELLS_DIR)] ? $env(CELLS_DIR) : "$top/cells"}]
set out $env(OUTDIR)
file mkdir $out/macros
set site [open $out/$tpl::site.lef w]
puts $site "VERSION 5.7 ;\nBUSBITCHARS \"\[\]\" ;\nDIVIDERCHAR \"/\" ;\n"
puts $site "SITE $tpl::site\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE [format %.3f $tpl::site_w] BY [format %.3f $tpl::row_h] ;\nEND $tpl::site\n\nEND LIBRARY"
close $site
set lib [open $out/vireo_link.lef w]
puts $lib "VERSION 5.7 ;\nBUSBITCHARS \"\[\]\" ;\nDIVIDERCHAR \"/\" ;\n"
foreach dir [lsort [glob -type d $cdir/*]] {
    set c [file tail $dir]
    addpath $dir
    load $c
    lef write $out/macros/$c.lef -nomaster
    # keep the MACRO ... END <cell> block of Magic's one-cell file
    set f [open $out/macros/$c.lef]; set t [read $f]; close $f
    regexp "(MACRO $c\n.*END $c\n)" $t -> m
    puts $lib $m
}
puts $lib "END LIBRARY"
close $lib
quit -noprompt
