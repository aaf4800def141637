# Magic: the kit's cells the link bench uses (tech/wire.tcl link::repeaters, receiver, latch), read
# from the kit's GDS at run time (no copy is kept) and extracted as our cells are (style ngspice(),
# coupling capacitance, no resistance).  The kit's cells hold their own substrate and well taps, so
# each is extracted alone.  env: OUTDIR.  Writes OUTDIR/<cell>.pex.spice for each, or fails naming it.
set top [file dirname [file dirname [file normalize [info script]]]]
source $top/tech/kit.tcl
source $top/tech/wire.tcl
source $top/scripts/magic_load.tcl
if {[tech name] ne $kit::name} { vl_die "Magic runs with technology `[tech name]', not $kit::name ([kit::path magicrc])" }
gds read [kit::path scgds]
set out $env(OUTDIR)
file mkdir $out
cd $out
foreach c [lsort -unique [concat $link::repeaters [list $link::receiver $link::latch]]] {
    file delete -force $c.pex.spice
    if {[lsearch -exact [cellname list allcells] $c] < 0} { vl_die "[kit::path scgds]: no cell $c" }
    load $c
    select top cell
    extract style ngspice()
    extract do local
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -o $c.pex.spice.part
    vl_written $c.pex.spice.part
    file rename -force $c.pex.spice.part $c.pex.spice
}
quit -noprompt
