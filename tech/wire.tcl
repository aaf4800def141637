# The reference wire and the link bench, the one place for their numbers (../shared/notes/LINK-SPEC.md
# defines them; link/ and its tests read them here).  Microns, ns, V, C.
namespace eval wire {
    variable layer    Metal3
    variable width    0.20     ;# minimum width
    variable space    0.21     ;# to a grounded neighbour on each side; nothing on Metal2/Metal4
    variable lengths  {4000 6000}
    variable sections 16       ;# pi sections per mm (KIT-FACTS: within 0.3 % of 64 per mm)
    variable tnom     25       ;# the temperature the kit's sheet resistance is for
    # Where link/wire.tcl reads r and c in the kit (paths under the kit's root; the line is found by
    # its pattern and reported): the sheet resistance, its temperature coefficient (the kit's
    # parasitic-resistor model for its aluminium), and the capacitance pattern table for the layer
    # over the substrate with a neighbour on each side.
    variable sources {
        rsheet {libs.tech/parasitics/itf/sg13g2_typ.itf {^CONDUCTOR Metal3\s} {RPSQ=([0-9.]+)}}
        tc1    {libs.tech/ngspice/models/resistors_mod.lib {^\.param R=0 w=0 l=0 TC1=} {TC1=([0-9.eE+-]+)}}
        cpat   {libs.tech/librelane/openrcx/IHP_rcx_patterns.rules {^Metal 3 OVER 0$} {}}
    }
    # LINK-SPEC.md's figures: ours must agree within spec_tol
    variable spec     {r 0.440 tc1 0.0035 c 0.265}
    variable spec_tol 0.02
}
namespace eval link {
    # corners: name {model-section vdd temp}, named like the kit's Liberty files
    variable corners {
        typ_1p20V_25C   {mos_tt 1.20 25}
        slow_1p08V_125C {mos_ss 1.08 125}
        slow_1p20V_125C {mos_ss 1.20 125}
    }
    variable edge      0.02    ;# the shaper's edges (an ideal source; its supply is not counted)
    variable bits      127     ;# PRBS-7, x^7 + x^6 + 1, seed all ones, one period
    variable rate      1.0     ;# Gb/s, the rate energy is reported at (and at the maximum rate)
    variable rate_lo   0.25    ;# maximum rate: bisection over this range, in this many steps
    variable rate_hi   16
    variable rate_steps 9
    variable per_bit   40      ;# time step at most T/per_bit (LINK-SPEC) ...
    variable tmax      0.02    ;# ... and at most this (ns); ngspice's own error control sets the rest
    variable lead      40      ;# ns of the PRBS's tail played before the measured period (at least:
                               ;#   whole bits, at most a period): the terminated line settles in 3-8 ns
    variable hold      10      ;# ns a step is first held; doubled while the line has not settled:
    variable settle    0.001   ;#   every node within this (V) of its DC operating point (LINK-SPEC)
    # the kit's repeated line: the repeater cells swept, the segment counts, the receiving inverter,
    # the latch whose D input the receiver drives
    # (drive 1 left out: on 4-6 mm the sweep's optimum lies far above it)
    variable repeaters {sg13g2_inv_2 sg13g2_inv_4 sg13g2_inv_8 sg13g2_inv_16
                        sg13g2_buf_2 sg13g2_buf_4 sg13g2_buf_8 sg13g2_buf_16}
    variable segments  {1 2 3 4 5 6 8 10 12}
    variable receiver  sg13g2_inv_1
    variable latch     sg13g2_dlhq_1
    variable tap_pitch 18      ;# um of row a tap serves (area counts one tap per this much row)
    # CI's reduced re-run against the committed figures (delays, energy, currents; levels in volts:
    # 1 mV is under 1 % of the current-mode link's far-end swing), and the unrepeated line's delay
    # against the distributed-RC estimate
    variable ci_tol    0.01
    variable ci_volts  0.001
    variable rc_tol    0.15
}
