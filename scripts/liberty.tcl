#!/usr/bin/env tclsh
# Liberty writer: one file per corner of tech/kit.tcl, vireo_link_<corner>.lib, from the
# characterization results (<char>/<corner>/<cell>.tcl, scripts/characterize.tcl) and the LEF (cell area).
# Cells with logic (an output in cells/<c>/<c>.v) get NLDM delay/transition/energy tables and must have
# been characterized; cells without (tap, filler) go in as physical cells: area, pg_pins,
# dont_touch/dont_use, no timing.  No dates in the output: a rerun gives the same file.  Each file is
# written under another name and renamed when whole.
#   tclsh scripts/liberty.tcl [-char DIR] [-lef FILE] [-out DIR]
set top [file dirname [file dirname [file normalize [info script]]]]
source $top/tech/kit.tcl
array set opt [list -char $top/build/char -lef $top/build/lib/vireo_link.lef -out $top/build/lib]
array set opt $argv

# cell areas (um^2) from the LEF SIZE lines
set f [open $opt(-lef)]; set lef [read $f]; close $f
set area {}
foreach line [split $lef \n] {
    if {[regexp {^\s*MACRO\s+(\S+)} $line -> c]} continue
    if {[regexp {^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $line -> w h]} { dict set area $c [format %.4f [expr {$w * $h}]] }
}
if {![dict size $area]} { puts stderr "ERROR: no MACRO in $opt(-lef)"; exit 1 }
# every cell folder is in the library: a LEF made before a cell came would leave it out silently
foreach d [glob -type d $top/cells/*] {
    if {![dict exists $area [file tail $d]]} { puts stderr "ERROR: [file tail $d] has no MACRO in $opt(-lef)"; exit 1 }
}
set written {}

# a cell with logic: its function module has an output
proc logic {c} {
    global top
    set f [open $top/cells/$c/$c.v]; set v [read $f]; close $f
    return [regexp {\moutput\M} $v]
}
proc readchar {file} {
    set f [open $file]; set t [read $f]; close $f
    return [join [lsearch -all -inline -not -regexp [split $t \n] {^\s*#}] \n]
}
proc q {x} { return "\"$x\"" }
proc row {l} { return "\"[join $l {, }]\"" }
# Verilog expression to Liberty: ~ becomes !, & | ^ and parentheses are the same
proc libfunc {e} { return [string map {~ !} [regsub -all {\s+} $e { }]] }
proc table {o ind name tmpl slews loads rows} {
    puts $o "$ind$name ($tmpl) \{"
    puts $o "$ind  index_1 ([row $slews]);"
    puts $o "$ind  index_2 ([row $loads]);"
    puts $o "$ind  values ( \\"
    set n [llength $rows]
    foreach r $rows i [lsearch -all $rows *] {
        puts $o "$ind    [row $r][expr {$i < $n - 1 ? ", \\" : " \\"}]"
    }
    puts $o "$ind  );"
    puts $o "$ind\}"
}

set slews [dict get $kit::char slews]
set loads [dict get $kit::char loads]
set ns [llength $slews]; set nl [llength $loads]
file mkdir $opt(-out)
dict for {corner cv} $kit::corners {
    lassign $cv model vdd temp
    set lib vireo_link_$corner
    set o [open $opt(-out)/$lib.lib.part w]
    puts $o "/* vireo-link standard cells, $corner ($model, $vdd V, $temp C): NLDM tables from ngspice on the"
    puts $o "   extracted layouts (scripts/characterize.tcl, scripts/liberty.tcl). Input slews 20-80 %, delays 50-50 %."
    puts $o "   Energies: mean of VDD and VSS charge times VDD, less leakage and half the load's C*V^2."
    puts $o "   Pin capacitance (the kit's definition): the charge into the input from the start of its edge to"
    puts $o "   its 50 % crossing, over VDD/2; rise and fall each averaged over the table, with their ranges."
    puts $o "   Each point from two decks: delays and transitions at a time step of at most 1/[dict get $kit::char edge_steps] of the"
    puts $o "   row's fastest output edge, energies over the settling window at 1/[dict get $kit::char energy_steps] of it; the input"
    puts $o "   ramp at 1/[dict get $kit::char ramp_steps] of its time."
    # current-mode cells: the convention's numbers at this corner (docs/cms-liberty.md)
    set cm {}
    foreach c [lsort [dict keys $area]] {
        set cf $opt(-char)/$corner/$c.tcl
        if {[file exists $cf] && [dict exists [readchar $cf] cms]} { dict set cm $c [dict get [readchar $cf] cms] }
    }
    if {[dict size $cm]} {
        puts $o "   Current-mode cells (docs/cms-liberty.md): a line pin swings a little either side of its"
        puts $o "   receiver's Vm, not rail to rail.  Its delay point is Vm, its slew the 20-80 % time of the line"
        puts $o "   swing S about Vm (from Vm - 0.3 S to Vm + 0.3 S); a receiver's input is characterized swinging"
        puts $o "   S, from Vm - S/2 to Vm + S/2, a driver into a lumped C (the line's) with its receiver across it."
        puts $o "   Such slews agree only between our line pins; a line net's STA delay is not the link's"
        puts $o "   (docs/reports/link.md).  leakage_power is the cell's static bias current times VDD (line held"
        puts $o "   at the state's level), not leakage; internal energy is what STA must add to it (negative where"
        puts $o "   the line current builds up over the edge).  A line input's capacitance: small-signal, at Vm."
        dict for {c m} $cm {
            puts $o [format "   %s: %s, line pin %s, receiver %s, S = %g V, Vm = %.4f V." $c [dict get $m role] [dict get $m line] [dict get $m rx] [dict get $m S] [dict get $m vm]]
        }
    }
    puts $o "*/"
    puts $o "library ($lib) \{"
    puts $o "  technology (cmos);"
    puts $o "  delay_model : table_lookup;"
    puts $o "  capacitive_load_unit (1,pf);"
    puts $o "  current_unit : \"1uA\";"
    puts $o "  leakage_power_unit : \"1pW\";"
    puts $o "  pulling_resistance_unit : \"1kohm\";"
    puts $o "  time_unit : \"1ns\";"
    puts $o "  voltage_unit : \"1V\";"
    set lo [dict get $kit::char slew_lo]; set hi [dict get $kit::char slew_hi]; set th [dict get $kit::char delay_th]
    foreach e {rise fall} {
        puts $o "  input_threshold_pct_$e : $th;"
        puts $o "  output_threshold_pct_$e : $th;"
        puts $o "  slew_lower_threshold_pct_$e : $lo;"
        puts $o "  slew_upper_threshold_pct_$e : $hi;"
    }
    puts $o "  slew_derate_from_library : 1;"
    puts $o "  nom_process : 1;"
    puts $o "  nom_temperature : $temp;"
    puts $o "  nom_voltage : $vdd;"
    puts $o "  default_max_transition : [lindex $slews end];"
    puts $o "  default_cell_leakage_power : 0;"
    puts $o "  default_fanout_load : 1;"
    puts $o "  default_inout_pin_cap : 0;"
    puts $o "  default_input_pin_cap : 0;"
    puts $o "  default_output_pin_cap : 0;"
    puts $o "  default_leakage_power_density : 0;"
    puts $o "  voltage_map (VDD, $vdd);"
    puts $o "  voltage_map (VSS, 0);"
    puts $o "  operating_conditions ($lib) \{"
    puts $o "    process : 1;"
    puts $o "    temperature : $temp;"
    puts $o "    voltage : $vdd;"
    puts $o "  \}"
    puts $o "  default_operating_conditions : $lib;"
    # one template per grid shape; each table carries its own (drive-scaled) load index
    puts $o "  lu_table_template (delay_${ns}x$nl) \{"
    puts $o "    variable_1 : input_net_transition;"
    puts $o "    variable_2 : total_output_net_capacitance;"
    puts $o "    index_1 ([row $slews]);"
    puts $o "    index_2 ([row $loads]);"
    puts $o "  \}"
    puts $o "  power_lut_template (energy_${ns}x$nl) \{"
    puts $o "    variable_1 : input_transition_time;"
    puts $o "    variable_2 : total_output_net_capacitance;"
    puts $o "    index_1 ([row $slews]);"
    puts $o "    index_2 ([row $loads]);"
    puts $o "  \}"
    foreach c [lsort [dict keys $area]] {
        puts $o "  cell ($c) \{"
        puts $o "    area : [dict get $area $c];"
        set cf $opt(-char)/$corner/$c.tcl
        if {[logic $c] && ![file exists $cf]} { puts stderr "ERROR: $c has an output but no characterization ($cf)"; exit 1 }
        if {![logic $c]} {
            # physical only (no function): the tap
            puts $o "    dont_touch : true;"
            puts $o "    dont_use : true;"
            puts $o "    cell_leakage_power : 0;"
            puts $o "    pg_pin (VDD) \{\n      voltage_name : VDD;\n      pg_type : primary_power;\n    \}"
            puts $o "    pg_pin (VSS) \{\n      voltage_name : VSS;\n      pg_type : primary_ground;\n    \}"
            puts $o "  \}"
            continue
        }
        set d [readchar $cf]
        puts $o "    cell_leakage_power : [dict get $d leakage_avg];"
        foreach {w v} [dict get $d leakage] {
            puts $o "    leakage_power () \{\n      when : [q $w];\n      value : $v;\n      related_pg_pin : VDD;\n    \}"
        }
        puts $o "    pg_pin (VDD) \{\n      voltage_name : VDD;\n      pg_type : primary_power;\n    \}"
        puts $o "    pg_pin (VSS) \{\n      voltage_name : VSS;\n      pg_type : primary_ground;\n    \}"
        set cs [dict get $d slews]; set cl [dict get $d loads]
        foreach p [dict get $d inputs] {
            set pc [dict get $d pins $p]
            set rc [dict get $pc rise_cap]; set fc [dict get $pc fall_cap]
            puts $o "    pin ($p) \{"
            puts $o "      direction : input;"
            puts $o "      related_power_pin : VDD;"
            puts $o "      related_ground_pin : VSS;"
            puts $o "      max_transition : [lindex $cs end];"
            puts $o "      capacitance : [format %.6g [expr {($rc + $fc) / 2.0}]];"
            puts $o "      rise_capacitance : $rc;"
            if {![dict exists $pc line]} { puts $o "      rise_capacitance_range ([join [dict get $pc rise_range] {, }]);" }
            puts $o "      fall_capacitance : $fc;"
            if {![dict exists $pc line]} { puts $o "      fall_capacitance_range ([join [dict get $pc fall_range] {, }]);" }
            puts $o "    \}"
        }
        foreach y [dict get $d outputs] {
            puts $o "    pin ($y) \{"
            puts $o "      direction : output;"
            puts $o "      related_power_pin : VDD;"
            puts $o "      related_ground_pin : VSS;"
            puts $o "      function : [q [libfunc [dict get $d assign $y]]];"
            puts $o "      max_capacitance : [lindex $cl end];"
            # (a line driver works into any shorter line: its smallest table load is no minimum)
            if {!([dict exists $d cms] && [dict get $d cms line] eq $y)} { puts $o "      min_capacitance : [lindex $cl 0];" }
            foreach a [dict get $d arcs] {
                if {[dict get $a to] ne $y} continue
                puts $o "      timing () \{"
                puts $o "        related_pin : [q [dict get $a from]];"
                puts $o "        timing_sense : [dict get $a sense];"
                puts $o "        timing_type : combinational;"
                foreach t {cell_rise rise_transition cell_fall fall_transition} {
                    table $o "        " $t delay_${ns}x$nl $cs $cl [dict get $a $t]
                }
                puts $o "      \}"
            }
            foreach a [dict get $d arcs] {
                if {[dict get $a to] ne $y} continue
                puts $o "      internal_power () \{"
                puts $o "        related_pin : [q [dict get $a from]];"
                puts $o "        related_pg_pin : VDD;"
                foreach t {rise_power fall_power} {
                    table $o "        " $t energy_${ns}x$nl $cs $cl [dict get $a $t]
                }
                puts $o "      \}"
            }
            puts $o "    \}"
        }
        puts $o "  \}"
    }
    puts $o "\}"
    close $o
    lappend written $opt(-out)/$lib
}
foreach f $written { file rename -force $f.lib.part $f.lib; puts "wrote $f.lib" }
