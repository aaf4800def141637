# The strong (dynamic-overdrive) driver of issue 8, schematic study: its CDL from a size dict, the
# transmitter (the extracted weak driver and this cell in parallel on the near end) as a bench link,
# and the DC checks of the no-re-fire margin.  Sourced after link/bench.tcl and link/cms.tcl.
#   sdrv::cdl SIZES FILE            write the cell's CDL (sizes: see `defaults')
#   sdrv::link WEAK STRONG RX LEN CORNER ?opts?   lb::cmsline with both drivers; the strong one on a supply
#                                   node of its own (vdd_s, through the 0 V source Vsdrv) so its
#                                   current can be read; opts as lb::cmsline, -meas {from to} (ns) adds
#                                   a .meas of the strong driver's charge over that window, -shift V
#                                   moves the feedback inverter's threshold by -V
#   sdrv::op LK CORNER DIR          cms::op plus the strong driver's supply current and its inner nodes
#   sdrv::fire STRONG CORNER DIR    the cell alone, its line swept: the feedback inverter's Vm and the
#                                   line levels where the strong pair starts to conduct (1 uA)
namespace eval sdrv {
    # W total (um); fingers from the 12-track row: pFET fingers up to 1.85 um, nFET up to 1.5 um
    variable pfin 1.85
    variable nfin 1.5
    variable defaults {wp 12 wn 8 fbn 0.3 fbp 0.45 nandn 1.0 nandp 0.5 norp 1.5 norn 0.4}
    proc fingers {w max} { return [expr {max(1, int(ceil($w / $max - 1e-9)))}] }
    proc fmtw {w} { return [string trimright [string trimright [format %.3f $w] 0] .] }
    # The cell: the feedback inverter senses the line Y (fb = not Y); NAND2(A, fb) -> gp, the gate of the
    # wide pFET from VDD to Y; NOR2(A, fb) -> gn, the gate of the wide nFET from Y to VSS.  A sits next
    # to the output in both series stacks (it arrives last when the pair turns on).
    proc cdl {sizes file {name vl_sdrv_1}} {
        variable pfin; variable nfin; variable defaults
        set s [dict merge $defaults $sizes]
        dict with s {}
        set dev {{n wn} {p wp} {n fbn} {p fbp} {n nandn} {p nandp} {p norp} {n norn}}
        foreach d $dev {
            lassign $d t k
            set ng($k) [fingers [dict get $s $k] [expr {$t eq "p" ? $pfin : $nfin}]]
        }
        set m [list]
        proc_dev m MNF  "fb Y VSS VSS"   n $fbn   $ng(fbn)
        proc_dev m MPF  "fb Y VDD VDD"   p $fbp   $ng(fbp)
        proc_dev m MNG1 "gp A x1 VSS"    n $nandn $ng(nandn)
        proc_dev m MNG2 "x1 fb VSS VSS"  n $nandn $ng(nandn)
        proc_dev m MPG1 "gp A VDD VDD"   p $nandp $ng(nandp)
        proc_dev m MPG2 "gp fb VDD VDD"  p $nandp $ng(nandp)
        proc_dev m MPR1 "gn A x2 VDD"    p $norp  $ng(norp)
        proc_dev m MPR2 "x2 fb VDD VDD"  p $norp  $ng(norp)
        proc_dev m MNR1 "gn A VSS VSS"   n $norn  $ng(norn)
        proc_dev m MNR2 "gn fb VSS VSS"  n $norn  $ng(norn)
        proc_dev m MPS  "Y gp VDD VDD"   p $wp    $ng(wp)
        proc_dev m MNS  "Y gn VSS VSS"   n $wn    $ng(wn)
        set h [list "* $name: self-limiting strong (transition) line driver after the lecture's \"Self limiting Strong Driver\"" \
            "* (Advanced VLSI Design, Lecture 15, slide \"Self limiting Strong Driver\"), non-inverting, for the line Y beside vl_wdrv_1." \
            "* fb = not Y (feedback inverter MNF/MPF, its threshold sets where the pair stops); gp = NAND(A, fb)" \
            "* gates the wide pull-up MPS (VDD -> Y), gn = NOR(A, fb) the wide pull-down MNS (Y -> VSS): the pair" \
            "* conducts only while the line's logic level differs from A.  Tapless.  Sizes: link/cms/strong/sizing.md." \
            ".SUBCKT $name A Y VDD VSS" "*.PININFO A:I Y:O VDD:B VSS:B"]
        set f [open $file w]; puts $f [join [concat $h $m [list ".ENDS"]] \n]; close $f
        return $file
    }
    proc proc_dev {var name nodes t w ng} {
        upvar $var m
        set model [expr {$t eq "p" ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
        lappend m "$name $nodes $model w=[fmtw $w]u l=0.13u ng=$ng m=1"
    }
    # fingers per device of a size dict, for the sizes table
    proc fingerlist {sizes} {
        variable pfin; variable nfin; variable defaults
        set s [dict merge $defaults $sizes]; set r {}
        foreach k [dict keys $s] {
            if {$k in {wp fbp nandp norp}} { set max $pfin } else { set max $nfin }
            dict set r $k [fingers [dict get $s $k] $max]
        }
        return $r
    }

    # The transmitter on the reference wire: the weak driver (Xdrv) and the strong one (Xdrv2) on the
    # near end; the strong one's supply pins on vdd_s / vss_s, fed by the 0 V sources Vsdrv (from the
    # drivers' supply) and Vsdrn (to ground), so its currents can be read.  -shift V: the cell's
    # feedback inverter takes its input from the node ysh = near + V (Vsh, a series source: the
    # threshold moved by -V; a variant of the cell with the inverter's gate as a fifth port).
    proc link {weak strong rx len corner args} {
        set meas {}; set shift {}
        foreach k {-meas -shift} {
            if {[dict exists $args $k]} { set [string range $k 1 end] [dict get $args $k]; dict unset args $k }
        }
        set lk [lb::cmsline [list $weak $strong] $rx $len $corner {*}$args]
        set split [expr {[dict exists $args -split] && [dict get $args -split]}]
        set sd [expr {$split ? "vdd_drv" : "vdd"}]
        set body [dict get $lk body]
        set extra ""
        if {$shift ne ""} {
            dict set lk includes [lreplace [dict get $lk includes] 1 1 [shiftcell $strong]]
            set extra " ysh"
        }
        if {![regsub -line "^(Xdrv2 lin near) $sd 0 (\\S+)$" $body "\\1 vdd_s vss_s$extra \\2" body]} { error "sdrv::link: no Xdrv2 in the body" }
        append body "\nVsdrv $sd vdd_s 0\nVsdrn vss_s 0 0"
        if {$shift ne ""} { append body "\nVsh ysh near [lb::fmt $shift]" }
        if {[llength $meas]} {
            lassign $meas a b
            append body "\n.meas tran qsdrv integ i(vsdrv) from=[lb::fmt $a]n to=[lb::fmt $b]n"
        }
        dict set lk body $body
        return $lk
    }
    # the cell (.cdl) with its feedback inverter's gate brought out as a fifth port YSH: a .sp file
    proc shiftcell {strong} {
        set fs [cms::netlist $strong]
        set f [open $fs]; set t [read $f]; close $f
        set t [regsub -all -line {^(XMN?P?F fb) Y } $t {\1 YSH }]
        set t [regsub -line {^(\.subckt \S+ A Y VDD VSS)$} $t {\1 YSH}]
        set g [file rootname $fs]_sh.sp
        set f [open $g w]; puts $f $t; close $f
        return $g
    }
    # DC operating points, input low and high (lk made with -split 1): cms::op's figures plus the
    # strong driver's supply current (is), its gates and feedback node
    proc op {lk corner dir} {
        lassign [dict get $link::corners $corner] model vdd temp
        set res {}
        foreach in {0 1} {
            set L [list "* strong op [dict get $lk name] $corner in=$in" ".lib [kit::path mosmodels] $model" ".temp $temp"]
            foreach f [dict get $lk includes] { lappend L ".include $f" }
            lappend L [dict get $lk body] "Vsup vdd 0 $vdd" "Vdrv vdd vdd_drv 0" "Vrx vdd vdd_rx 0" \
                "Vin lin 0 [expr {$in * $vdd}]" "Cl lout 0 1f" \
                ".control" "set num_threads=1" "option numdgt=9" "op" \
                "print v(near) v(far) v(lout) i(vdrv) i(vrx) i(vsdrv) i(vsdrn) v(xdrv2.fb) v(xdrv2.gp) v(xdrv2.gn)" "quit" ".endc" ".end"
            set p [cms::printed [cms::run $dir/op$in [join $L \n]]]
            if {![dict exists $p i(vsdrv)]} { error "sdrv::op: no operating point in $dir/op$in" }
            set r {}
            foreach {k v} {near v(near) far v(far) lout v(lout) idrv i(vdrv) irx i(vrx) is i(vsdrv) isn i(vsdrn) fb v(xdrv2.fb) gp v(xdrv2.gp) gn v(xdrv2.gn)} {
                dict set r $k [dict get $p $v]
            }
            dict set res $in $r
        }
        return $res
    }
    # The cell alone, A held low / high, its line Y forced and swept: the feedback inverter's Vm
    # (v(fb) = v(Y)) and the line level where the strong pair's current crosses 1 uA: fire1 (A high:
    # the pull-up sources 1 uA below it), fire0 (A low: the pull-down sinks 1 uA above it).
    proc fire {strong corner dir} {
        lassign [dict get $link::corners $corner] model vdd temp
        set fs [cms::netlist $strong]
        set res {}
        foreach in {1 0} {
            set L [list "* strong alone $corner A=$in" ".lib [kit::path mosmodels] $model" ".temp $temp" ".include $fs" \
                [lb::inst s $fs [dict create A a Y y VDD vdd VSS 0]] "Vsup vdd 0 $vdd" "Va a 0 [expr {$in * $vdd}]" "Vy y 0 0.6" \
                ".control" "set num_threads=1" "option numdgt=9" "dc vy 0.2 [expr {$vdd - 0.2}] 0.0005" \
                "let d = v(xs.fb) - v(y)" "let iy = [expr {$in ? 1 : -1}] * i(vy)" \
                "meas dc vm when d=0" "meas dc fire when iy=1e-6 cross=1" "print vm fire" "quit" ".endc" ".end"]
            set p [cms::printed [cms::run $dir/fire$in [join $L \n]]]
            if {![dict exists $p fire]} { error "sdrv::fire: no firing level in $dir/fire$in" }
            dict set res vm [dict get $p vm]
            dict set res fire$in [dict get $p fire]
        }
        return $res
    }
}
