# The current-mode link (issue 7), schematic level: the weak driver (after Katoch et al.) at the near
# end of the reference wire, the receiver (shorted-inverter termination, inverter amplifier, output
# inverters) at the far end.  Sourced after link/bench.tcl:
#   lb::cmsline DRV RX LENGTH CORNER ?-c fF/um? ?-sections N? ?-split 1|2?    (DRV, RX: .cdl or extracted .spice;
#                               DRV may be a list of drivers in parallel on the near end)
# returns a link dict for lb::deck / lb::simulate, like lb::kitline.  The cells are read from their
# CDL (M cards, LVS form, kit convention: w = total width, ng = fingers) and written for simulation
# with X cards (the kit's MOS models are subcircuits) under build/link/cms/sim/.
#   cms::op LINK CORNER DIR     DC operating points, input low and high: near/far levels and each
#                               cell's supply current (the terminated far end settles in ns: not read
#                               from a transient); with -split 2, each driver's (idrv, idrv2, ...)
#   cms::vm RX.cdl CORNER DIR        the receiver alone: its termination's Vm (A left to itself), its
#                               supply current there, and the amplifier's Vm (o1 = A, A forced)
#   cms::unloaded DRV.cdl CORNER DIR C  the driver alone on a capacitor C (pF): DC levels and a transient
namespace eval cms {
    variable top $::top
    variable simdir $::top/build/link/cms/sim
    # a CDL cell as a simulation subcircuit: M cards become X cards; returns the file written
    proc sim {cdl} {
        variable simdir
        file mkdir $simdir
        set f [open $cdl]; set t [read $f]; close $f
        set out {}
        foreach l [split $t \n] {
            if {[regexp -nocase {^\s*M(\S+)\s+(.*)$} $l -> n rest]} { set l "XM$n $rest" }
            # the bench reads ports from a lower-case .subckt line
            if {[regexp -nocase {^\s*\.(subckt|ends)\M(.*)$} $l -> k rest]} { set l ".[string tolower $k]$rest" }
            lappend out $l
        }
        set name [file rootname [file tail $cdl]]
        set p [file join $simdir $name.sp]
        set f [open $p w]; puts $f [join $out \n]; close $f
        return $p
    }
    # a cell's netlist for simulation: an extracted one (.spice, X cards already) as it is, a CDL one
    # converted by sim
    proc netlist {file} {
        if {[string match *.spice $file]} { return $file }
        return [sim $file]
    }
    # a CDL file's devices: list of {name d g s b model w(um) ng}
    proc devices {cdl} {
        set f [open $cdl]; set t [read $f]; close $f
        set r {}
        foreach l [split $t \n] {
            if {![regexp -nocase {^\s*M(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$} $l -> n d g s b m p]} continue
            regexp -nocase {\mw=([0-9.]+)u} $p -> w
            set ng 1; regexp -nocase {\mng=([0-9]+)} $p -> ng
            lappend r [list $n $d $g $s $b $m $w $ng]
        }
        return $r
    }
}

namespace eval lb {
    # The current-mode link: driver drv (ports A Y VDD VSS) from lin to the near end, a length-um
    # reference wire from near to far (r at the corner's temperature), receiver rx (A Y VDD VSS)
    # from far to lout.  Non-inverting unless the cells say otherwise (invert: the number of
    # inversions, read from the dict key -invert, default 0).  opts: -c, -sections as kitline;
    # -split 1 puts the drivers and the receiver on supply nodes of their own (vdd_drv, vdd_rx) for
    # cms::op; -split 2 each driver on its own as well (vdd_drv, vdd_drv2, ...: one current per cell).
    proc cmsline {drvfile rxfile length corner args} {
        array set o [list -c [wire::c] -sections $wire::sections -split 0 -invert 0]
        array set o $args
        set o(-temp) [lindex [dict get $link::corners $corner] 2]
        # drvfile: one file, or a list of files: drivers in parallel on the near end (Xdrv, Xdrv2, ...)
        set fds [lmap f [expr {[file exists $drvfile] ? [list $drvfile] : $drvfile}] {cms::netlist $f}]
        set fr [cms::netlist $rxfile]
        set sd [expr {$o(-split) ? "vdd_drv" : "vdd"}]
        set sr [expr {$o(-split) ? "vdd_rx" : "vdd"}]
        set L [list [wire::rc wseg $length [wire::r $o(-temp)] $o(-c) $o(-sections)]]
        set i 0
        foreach fd $fds {
            set n [expr {[incr i] > 1 ? $i : ""}]
            lappend L [inst drv$n $fd [dict create A lin Y near VDD [expr {$o(-split) == 2 ? "$sd$n" : $sd}] VSS 0]]
        }
        lappend L "Xw near far wseg"
        lappend L [inst rx $fr [dict create A far Y lout VDD $sr VSS 0]]
        set dn [join [lmap fd $fds {lindex [ports $fd] 0}] " + "]; set rn [lindex [ports $fr] 0]
        return [dict create name "$dn + $rn" includes [list {*}$fds $fr] body [join $L \n] invert $o(-invert) \
            area 0 probe far drv $drvfile rx $rxfile length $length opts [array get o]]
    }
}

namespace eval cms {
    variable runs 0
    # run a deck text in dir (the kit's .spiceinit beside it); returns the log
    proc run {dir text} {
        variable runs; incr runs
        set cmd [lb::prepare $dir $text]
        catch {exec {*}$cmd}
        set f [open $dir/log]; set log [read $f]; close $f
        return $log
    }
    # values printed as `name = value' in a log
    proc printed {log} {
        set r {}
        foreach {- k v} [regexp -all -inline -line {^\s*(\S+)\s+=\s+([-+0-9.eE]+)\s*$} $log] { dict set r [string tolower $k] $v }
        return $r
    }
    # DC operating points of link lk (made with -split 1) with the input low and high: dict
    # {0|1} -> {near V far V lout V idrv A irx A}, supply currents drawn (positive); lk made with
    # -split 2: idrv the first driver's, idrv2, idrv3, ... the others'
    proc op {lk corner dir} {
        lassign [dict get $link::corners $corner] model vdd temp
        # the further drivers' own supply nodes (-split 2)
        set more [lsort -unique -integer [lmap {- n} [regexp -all -inline {\mvdd_drv(\d+)\M} [dict get $lk body]] {set n}]]
        set res {}
        foreach in {0 1} {
            set L [list "* cms op [dict get $lk name] $corner in=$in" ".lib [kit::path mosmodels] $model" ".temp $temp"]
            foreach f [dict get $lk includes] { lappend L ".include $f" }
            lappend L [dict get $lk body] "Vsup vdd 0 $vdd" "Vdrv vdd vdd_drv 0" "Vrx vdd vdd_rx 0"
            foreach n $more { lappend L "Vdrv$n vdd vdd_drv$n 0" }
            lappend L "Vin lin 0 [expr {$in * $vdd}]" "Cl lout 0 1f" \
                ".control" "set num_threads=1" "option numdgt=9" "op" \
                "print v(near) v(far) v(lout) i(vdrv) i(vrx)[join [lmap n $more {string cat " i(vdrv$n)"}] {}]" "quit" ".endc" ".end"
            set p [printed [run $dir/op$in [join $L \n]]]
            if {![dict exists $p i(vrx)]} { error "cms::op: no operating point in $dir/op$in" }
            dict set res $in [dict create near [dict get $p v(near)] far [dict get $p v(far)] lout [dict get $p v(lout)] \
                idrv [dict get $p i(vdrv)] irx [dict get $p i(vrx)]]
            foreach n $more {
                if {![dict exists $p i(vdrv$n)]} { error "cms::op: no current of driver $n in $dir/op$in" }
                dict set res $in idrv$n [dict get $p i(vdrv$n)]
            }
        }
        return $res
    }
    # the driver alone on a capacitor C pF: the DC operating point (input low, high) and the levels
    # a transient reaches ts ns after each input edge (from the other level's operating point);
    # dict {dc0 dc1 tr0 tr1 i0 i1}
    proc unloaded {drvfile corner dir C {ts {2 5 20}}} {
        lassign [dict get $link::corners $corner] model vdd temp
        set fd [netlist $drvfile]
        set res {}
        set head [list "* cms open-circuit [file tail $drvfile] $corner C=${C}p" ".lib [kit::path mosmodels] $model" ".temp $temp" \
            ".include $fd" [lb::inst drv $fd [dict create A a Y y VDD vdd VSS 0]] "Cy y 0 ${C}p" "Vsup vdd 0 $vdd"]
        foreach in {0 1} {
            set L [concat $head [list "Vin a 0 [expr {$in * $vdd}]" ".control" "set num_threads=1" "option numdgt=9" "op" "print v(y) i(vsup)" "quit" ".endc" ".end"]]
            set p [printed [run $dir/open$in [join $L \n]]]
            dict set res dc$in [dict get $p v(y)]
            dict set res i$in [expr {-[dict get $p i(vsup)]}]
        }
        # transient: the input low to high at 1 ns, high to low at 1 + H ns
        set H [lindex $ts end]
        set e $link::edge
        set L [concat $head [list "Vin a 0 PWL(0 0 1n 0 [expr {1 + $e}]n $vdd [expr {1 + $H}]n $vdd [expr {1 + $H + $e}]n 0)" \
            ".tran 10p [expr {1 + 2 * $H}]n" ".control" "set num_threads=1" "option numdgt=9" "run"]]
        foreach t $ts {
            lappend L "meas tran up$t find v(y) at=[expr {1 + $t}]n" "meas tran dn$t find v(y) at=[expr {1 + $H + $t}]n"
        }
        lappend L "quit" ".endc" ".end"
        set log [run $dir/opentran [join $L \n]]
        foreach t $ts {
            foreach {k d} {up 1 dn 0} {
                if {![regexp -line "^$k$t\\s+=\\s+(\[-+0-9.eE\]+)" $log -> v]} { error "cms::unloaded: no $k$t in $dir/opentran" }
                dict set res tr$d $t $v
            }
        }
        return $res
    }
    # the receiver alone: dict {vterm V irest A vamp V}; the amplifier's output node is o1 (amp 0: vterm
    # and irest only, for an extracted netlist whose inner nodes have no names)
    proc vm {rxfile corner dir {amp 1}} {
        lassign [dict get $link::corners $corner] model vdd temp
        set fr [netlist $rxfile]
        set head [list "* cms Vm [file tail $rxfile] $corner" ".lib [kit::path mosmodels] $model" ".temp $temp" \
            ".include $fr" [lb::inst rx $fr [dict create A a Y y VDD vdd VSS 0]] "Vsup vdd 0 $vdd"]
        set L [concat $head [list ".control" "set num_threads=1" "option numdgt=9" "op" "print v(a) i(vsup)" "quit" ".endc" ".end"]]
        set p [printed [run $dir/vterm [join $L \n]]]
        set res [dict create vterm [dict get $p v(a)] irest [expr {-[dict get $p i(vsup)]}]]
        if {!$amp} { return $res }
        set lo [expr {[dict get $p v(a)] - 0.15}]; set hi [expr {[dict get $p v(a)] + 0.15}]
        set L [concat $head [list "Vin a 0 0" ".control" "set num_threads=1" "option numdgt=9" "dc vin $lo $hi 0.0002" \
            "let d = v(xrx.o1) - v(a)" "meas dc vamp when d=0" "print vamp" "quit" ".endc" ".end"]]
        set p [printed [run $dir/vamp [join $L \n]]]
        if {![dict exists $p vamp]} { error "cms::vm: no amplifier threshold in $dir/vamp" }
        dict set res vamp [dict get $p vamp]
        return $res
    }
}

namespace eval cms {
    # The windows a current-mode cell states (its <cell>.cms.tcl beside the layout), as checks; each
    # returns {} or why not.
    # The far end of a terminated line, settled: lo and hi (V) against the receiver's own termination
    # voltage vterm: swing hi - lo within pp {min max}, its centre within centre (V) of vterm.
    proc swing_ok {lo hi vterm pp centre} {
        set why {}
        set s [expr {$hi - $lo}]
        if {$s < [lindex $pp 0] || $s > [lindex $pp 1]} { lappend why [format "swing %.1f mV outside %g-%g mV" [expr {1e3 * $s}] [expr {1e3 * [lindex $pp 0]}] [expr {1e3 * [lindex $pp 1]}]] }
        set c [expr {($hi + $lo) / 2.0 - $vterm}]
        if {abs($c) > $centre} { lappend why [format "centre %+.1f mV from the termination's %.4f V" [expr {1e3 * $c}] $vterm] }
        return $why
    }
    # The weak driver unterminated, t ns after its input's edge: the high level within hi_below {min max}
    # under VDD (about |VTp|), the low level within lo {min max} (about VTn).
    proc levels_ok {lo hi vdd hi_below lo_win} {
        set why {}
        set d [expr {$vdd - $hi}]
        if {$d < [lindex $hi_below 0] || $d > [lindex $hi_below 1]} { lappend why [format "high level %.3f V, %.0f mV under VDD, outside %g-%g mV" $hi [expr {1e3 * $d}] [expr {1e3 * [lindex $hi_below 0]}] [expr {1e3 * [lindex $hi_below 1]}]] }
        if {$lo < [lindex $lo_win 0] || $lo > [lindex $lo_win 1]} { lappend why [format "low level %.3f V outside %g-%g V" $lo {*}$lo_win] }
        return $why
    }
}
