# needs: ext
# Extraction works: ngspice on each cell's netlist with Magic parasitics gives the Verilog
# function for every input vector, at every corner.
source $env(REPO)/tests/lib.tcl
kit::require spiceinit mosmodels
foreach c [logic_cells] {
    foreach corner [dict keys $kit::corners] {
        set v [funcsim $c [built ext/$c/$c.pex.spice] $corner sim_${c}_$corner]
        check {![llength $v]} "$c $corner: [join $v {; }]"
    }
}
finish
