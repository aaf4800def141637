# Magic, for the independent link check (tests/linkcheck.tcl): the kit's cells that the link reports
# use (repeaters, the receiving inverter, the latch), extracted here from the kit's GDS on the check's
# own account rather than taken from the link bench's extraction (link/kitcells.tcl).  Devices and
# coupling capacitance, as the library's cells are extracted; each kit cell holds its own taps, so
# each is extracted alone.  env: OUT (a folder), CELLS (the kit cells, a Tcl list).
# Writes OUT/<cell>.spice for each; a cell the GDS lacks, or an empty netlist, ends the run with
# status 1.
set cells $env(CELLS)
set gds [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell gds sg13g2_stdcell.gds]
if {[tech name] ne "ihp-sg13g2"} { puts stderr "linkcheck_kit: technology `[tech name]', not ihp-sg13g2"; exit 1 }
if {![file readable $gds]} { puts stderr "linkcheck_kit: no $gds"; exit 1 }
gds read $gds
file mkdir $env(OUT)
cd $env(OUT)
foreach c $cells {
    if {$c ni [cellname list allcells]} { puts stderr "linkcheck_kit: $gds holds no $c"; exit 1 }
    load $c
    select top cell
    extract style ngspice()
    extract do local
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -o $c.tmp
    if {![file exists $c.tmp] || [file size $c.tmp] == 0} { puts stderr "linkcheck_kit: no netlist for $c"; exit 1 }
    file rename -force $c.tmp $c.spice
}
quit -noprompt
