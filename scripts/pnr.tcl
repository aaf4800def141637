# OpenROAD: place and route a small block of vireo-link cells (no ORFS).
# env: NETLIST (structural Verilog), TOP, LIBDIR (vireo_link.lef, <site>.lef), LIB (Liberty), OUT (folder)
#      optional ROWS (4), SITES (cell sites per row, 64)
# Writes OUT/<TOP>.def, OUT/<TOP>.v, OUT/<TOP>.odb; exits 1 if the router leaves violations.
# Run: openroad -no_init -exit scripts/pnr.tcl
set top [file dirname [file dirname [file normalize [info script]]]]
source $top/tech/kit.tcl
source $top/tech/template.tcl
kit::require techlef
foreach v {NETLIST TOP LIBDIR LIB OUT} { set $v $env($v) }
set rows  [expr {[info exists env(ROWS)]  ? $env(ROWS)  : 4}]
set sites [expr {[info exists env(SITES)] ? $env(SITES) : 64}]
file mkdir $OUT

read_lef [kit::path techlef]
read_lef $LIBDIR/$tpl::site.lef
read_lef $LIBDIR/vireo_link.lef
read_liberty $LIB
read_verilog $NETLIST
link_design $TOP

# core origin on a whole row and a whole site, so the tracks below line up with the cells' grid;
# a margin of one row / ten sites around the core leaves room for the pins
set mx [expr {10 * $tpl::site_w}]
set my $tpl::row_h
set cw [expr {$sites * $tpl::site_w}]
set ch [expr {$rows * $tpl::row_h}]
initialize_floorplan -site $tpl::site \
    -die_area  [list 0 0 [expr {$cw + 2*$mx}] [expr {$ch + 2*$my}]] \
    -core_area [list $mx $my [expr {$mx + $cw}] [expr {$my + $ch}]]

# our tracks: horizontal layers on k*m1_pitch from the row origin, vertical ones through the
# middle of each site (the tech LEF's own offsets are 0 and know nothing of our rows)
foreach l {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $l -x_offset [expr {$mx + $tpl::m2_offset}] -x_pitch $tpl::m2_pitch \
        -y_offset $my -y_pitch $tpl::m1_pitch
}

# taps: a tapless cell's Activ must lie within 20 um of an ntap and of a ptap (LU.a/LU.b, kit
# maximal deck).  As measured, tapcell puts the first and last rows' taps every `distance`
# (the first one `distance` in from the core edge, rounded to sites) and the inner rows' every
# 2*distance, staggered; flipped row pairs share a well.  So the worst case is about `distance`
# sideways, at the core edges: with 20, inverters fixed at both ends of six 96-um rows still
# passed at 19.1 um; 18 keeps a margin for cells with Activ nearer their edges.
set lu 20.0
tapcell -tapcell_master ${tpl::prefix}tap -distance [expr {$lu - 2}]

# power: Metal1 followpins of the rail width; vertical Metal4 straps tie the rows together and
# carry the VDD/VSS pins (Metal4, not Metal2: the cells' pins need the Metal2 tracks).  A block
# this small draws little: one pair every 20 sites.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name grid -voltage_domains CORE -pins Metal4
add_pdn_stripe -grid grid -layer Metal1 -width $tpl::rail_w -followpins
add_pdn_stripe -grid grid -layer Metal4 -width 0.84 -pitch [expr {20 * $tpl::site_w}] \
    -offset [expr {4 * $tpl::site_w}] -extend_to_core_ring
add_pdn_connect -grid grid -layers {Metal1 Metal4}
pdngen

# keep the signal router off each row's bias track (Metal3): an obstruction one wire wide on it,
# mirrored in flipped rows; neighbouring tracks stay usable (0.42 - 0.20 > Metal3 spacing 0.21)
set block [ord::get_db_block]
set dbu [$block getDefUnits]
set m3 [[[ord::get_db] getTech] findLayer Metal3]
set hw [expr {[$m3 getWidth] / 2}]
foreach row [$block getRows] {
    set ry [lindex [$row getOrigin] 1]
    set off [expr {round($tpl::bias_track * $tpl::m1_pitch * $dbu)}]
    set yc [expr {[$row getOrient] eq "R0" ? $ry + $off : $ry + round($tpl::row_h * $dbu) - $off}]
    set bb [$row getBBox]
    odb::dbObstruction_create $block $m3 [$bb xMin] [expr {$yc - $hw}] [$bb xMax] [expr {$yc + $hw}]
}

place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement -density 0.5
detailed_placement
# fillers (LEF CLASS CORE SPACER) close every gap: an empty site would split the NWell and pSD
# bands between cells (NW.b1, and LU.a for the islands cut off from the taps)
set fill {}
foreach lib [[ord::get_db] getLibs] {
    foreach m [$lib getMasters] { if {[$m getType] eq "CORE_SPACER"} { lappend fill [$m getName] } }
}
if {[llength $fill]} { filler_placement $fill } else { puts "WARNING: no filler cell (CLASS CORE SPACER) in the library: gaps stay empty" }
check_placement -verbose

set_routing_layers -signal Metal2-Metal4
global_route
detailed_route -output_drc $OUT/$TOP.drt.rpt
set nviol [detailed_route_num_drvs]

write_def $OUT/$TOP.def
write_verilog $OUT/$TOP.v
write_db $OUT/$TOP.odb
puts "pnr: $TOP [llength [[ord::get_db_block] getInsts]] instances, $rows rows x $sites sites, $nviol routing violations"
if {$nviol} { exit 1 }
