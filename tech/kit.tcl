# The kit, as the flow uses it: paths under $PDK_ROOT and the characterization corners.
# Every script and test reads these; a missing piece is reported as `nokit: <what>`.
namespace eval kit {
    variable name ihp-sg13g2
    variable paths {
        magicrc   libs.tech/magic/ihp-sg13g2.magicrc
        drc       libs.tech/klayout/tech/drc/run_drc.py
        lvs       libs.tech/klayout/tech/lvs/run_lvs.py
        spiceinit libs.tech/ngspice/.spiceinit
        mosmodels libs.tech/ngspice/models/cornerMOSlv.lib
        netgen    libs.tech/netgen/ihp-sg13g2_setup.tcl
        techlef   libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
        lefdefmap libs.tech/klayout/tech/sg13g2.map
        sclef     libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef
        scgds     libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
        sclib_typ libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
        sccdl     libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl
    }
    # Liberty corners, named like the kit's files: name {model-section vdd temp}
    variable corners {
        typ_1p20V_25C   {mos_tt 1.20 25}
        slow_1p08V_125C {mos_ss 1.08 125}
    }
    # Characterization grid and thresholds, read by scripts/characterize.tcl, liberty.tcl, verilog.tcl.
    # Input slews are 20-80 % times in ns, loads in pF for drive 1 (scaled by a cell's drive, the
    # _N ending its name).  8 x 8, roughly doubling: on the kit's 7x7 grid the bilinear
    # interpolation erred up to 12 % at working loads of inv_1.
    # specify: the table point (0-based slew index, load index) whose delays go into the Verilog:
    # 0.08 ns, 0.02 pF x drive, near an FO4 stage of vl_inv_1 (62-82 ps slews, 18 fF).
    # line_mm: a current-mode driver's load axis, as lengths (mm) of the reference wire (its C from
    # link/wire.tcl), the driver's receiver terminating it (docs/cms-liberty.md).
    # ramp_steps, edge_steps, energy_steps: the characterizer's time step is at most 1/ramp_steps of
    # the input ramp (its vertices), in a table point's time deck 1/edge_steps of its fastest output
    # edge (20-80 %), and in its energy deck 1/energy_steps of that deck's window, so that halving
    # them moves no table entry by 0.5 % (the convergence test).  ramp/30 alone put slow-ramp
    # transitions 16 % high; edge/4 moved inv_1's and vl_rx_1's transitions at 1 fF by up to 2 % from
    # edge/8; on vl_sdrv_1's 19 ns window at 1.6 pF, w/1000 moved the supply charge 0.005 % from a
    # 3.7 ps step, w/500 0.45 %.
    variable char {
        slews    {0.0186 0.04 0.08 0.16 0.32 0.64 1.28 2.5074}
        loads    {0.001 0.0025 0.005 0.01 0.02 0.05 0.12 0.3}
        slew_lo  20
        slew_hi  80
        delay_th 50
        specify  {2 4}
        ramp_steps 30
        edge_steps 10
        energy_steps 1000
        line_mm  {0.25 0.5 1 1.5 2 3 4 6}
    }
    proc root {} {
        if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} { return "" }
        return [file join $::env(PDK_ROOT) $kit::name]
    }
    proc path {key} { return [file join [root] [dict get $kit::paths $key]] }
    # Exit with `nokit: ...` (status 2) unless every named kit file is there.
    proc require {args} {
        set miss {}
        if {[root] eq ""} { lappend miss "PDK_ROOT (unset)" }
        foreach k $args {
            if {[root] eq "" || ![file exists [path $k]]} { lappend miss "$k ([dict get $kit::paths $k])" }
        }
        if {[llength $miss]} {
            puts "nokit: missing [join $miss {, }] under PDK_ROOT=[expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : {}}]"
            exit 2
        }
    }
}
