# needs: ext
# LVS compares device sizes, not only connections: netgen's tolerance (the kit's setup: W and L
# within 1 %) tried from both sides, on layout and on schematic.  Each mismatch past it must fail
# LVS for property errors; each within it must pass.
# Layout (vl_inv_1's nMOS diffusion, 0.74 um, in 5 nm grid steps): W 0.75 (+1.35 %) and 0.73
# (-1.35 %) fail, 0.745 and 0.735 (+-0.68 %) pass; the gate 5 nm longer (L 0.135, +3.8 %) fails.
# Schematic (a copy of the CDL against the good extraction): nMOS W x 1.011 and x 0.989 fail,
# x 1.009 and x 0.991 pass; L x 1.011 and x 0.989 fail, x 1.009 passes; pMOS W x 1.011 fails.
source $env(REPO)/tests/lib.tcl
kit::require netgen magicrc
set cell vl_inv_1
set here [pwd]
proc verdict {v want what} {
    puts "$what: $v"
    if {$want eq "PASS"} {
        check {$v eq "PASS"} "$what: LVS $v, within the tolerance"
    } else {
        check {[string match "FAIL:*property errors*" $v]} "$what: LVS gave `$v', not a property failure"
    }
}
# layout: the nMOS diffusion's top edge (y = 248 in 1/200 um), the gate poly's right edge (x = 157)
foreach {tag pattern repl want} {
    w+1.35 {rect 63 100 225 248} {rect 63 100 225 250} FAIL
    w+0.68 {rect 63 100 225 248} {rect 63 100 225 249} PASS
    w-1.35 {rect 63 100 225 248} {rect 63 100 225 246} FAIL
    w-0.68 {rect 63 100 225 248} {rect 63 100 225 247} PASS
    l+3.8  {rect 131 64 157 940} {rect 131 64 158 940} FAIL
} {
    file mkdir $tag; cd $tag
    set ext [extract $cell [damaged $cell $pattern $repl]]
    set v [lvs $ext/$cell.lvs.spice ctx_$cell $repo/cells/$cell/$cell.cdl $cell lvs]
    cd $here
    verdict $v $want "layout $tag"
}
# schematic
set f [open $repo/cells/$cell/$cell.cdl]; set cdl [read $f]; close $f
set good [built ext/$cell/$cell.lvs.spice]
foreach {tag dev param k want} {
    nw+1.1 MN0 w 1.011 FAIL  nw-1.1 MN0 w 0.989 FAIL  nw+0.9 MN0 w 1.009 PASS  nw-0.9 MN0 w 0.991 PASS
    nl+1.1 MN0 l 1.011 FAIL  nl-1.1 MN0 l 0.989 FAIL  nl+0.9 MN0 l 1.009 PASS  pw+1.1 MP0 w 1.011 FAIL
} {
    if {![regexp -line "^$dev .* $param=(\[0-9.\]+)u" $cdl -> old]} { fail "no $param on $dev in the CDL"; continue }
    set new [format %.6g [expr {$old * $k}]]
    set t [regsub -line "^($dev .* $param=)$old\(u.*)\$" $cdl "\\1$new\\2"]
    check {$t ne $cdl} "$tag: CDL edit did not apply"
    set f [open $tag.cdl w]; puts -nonewline $f $t; close $f
    verdict [lvs $good ctx_$cell [pwd]/$tag.cdl $cell lvs_$tag] $want "schematic $tag ($dev $param $old -> $new um)"
}
finish
