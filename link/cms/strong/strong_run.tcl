#!/usr/bin/env tclsh
# Issue 8, schematic sizing study: the transmitter = the strong driver (vl_sdrv_*, CDL written from a
# size dict by sdrv.tcl) and the extracted weak driver vl_wdrv_1 in parallel on the near end of the
# reference wire, the extracted receiver vl_rx_1, the kit's latch; measured by the unchanged bench
# (link/bench.tcl: step, PRBS-7, bisection) and DC decks.
#   -mode sweep   typical corner, 4 and 6 mm: a grid (`grid' below) of strong-pair widths, gate sizes
#                 and feedback thresholds; per variant the firing levels (cell alone), the step and the
#                 1 Gb/s PRBS with the strong driver's own energy.  Writes OUT/sweepN/sweep.tsv.
#   -mode final   the chosen variants (`chosen' below) at every length and link corner: firing levels,
#                 DC levels and currents, the closed-loop check with the feedback threshold moved
#                 +-30 mV (DC and a step run), step, PRBS at 1 Gb/s, maximum rate (bisection) with its
#                 energy; the near end forced to the far rail (the wire + receiver bound); convergence
#                 (6 mm typical); Monte Carlo (mos_tt_mismatch, seeds 1..N): the receiver's offset and
#                 the link's firing margins.  Writes OUT/final/final.tsv and OUT/final/mc.tsv (copied
#                 beside this script as strong-results.tsv and strong-mc.tsv; tables: table.tcl).
#   tclsh link/cms/strong/strong_run.tcl [-mode sweep|final] [-grid 1|2] [-jobs 4] [-out DIR] [-mc 50] [-variants DICT]
set top [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
source $top/link/bench.tcl
source $top/link/cms.tcl
source $top/link/cms/strong/sdrv.tcl
array set opt [list -mode final -grid 1 -jobs 4 -out $top/build/link-strong -mc 50 \
    -weak $top/build/ext/vl_wdrv_1/vl_wdrv_1.pex.spice -rx $top/build/ext/vl_rx_1/vl_rx_1.pex.spice \
    -rxcdl $top/cells/vl_rx_1/vl_rx_1.cdl -kitdir $top/build/link-cms/kitcells]
array set opt $argv
kit::require mosmodels spiceinit
set out [file normalize $opt(-out)/$opt(-mode)[expr {$opt(-mode) eq "sweep" ? $opt(-grid) : ""}]]
file mkdir $out/cdl
set cms::simdir $out/sim
set lb::kitdir [file normalize $opt(-kitdir)]
set lb::rundir $out/runs
set weak [file normalize $opt(-weak)]; set rx [file normalize $opt(-rx)]
foreach f [list $weak $rx $opt(-rxcdl) $lb::kitdir/$link::latch.pex.spice] {
    if {![file exists $f]} { puts stderr "strong_run: $f missing"; exit 1 }
}
set typ [lindex [dict keys $link::corners] 0]
set t0 [clock milliseconds]
set R {}   ;# {variant length corner} -> figure -> value
proc put {key fig v} { global R; dict set R $key $fig $v }

# the chosen drives (final mode): sizes in um, total width (fingers follow from sdrv::pfin / nfin)
set chosen {
    vl_sdrv_1 {wp 12 wn 8 fbn 0.3 fbp 0.45 nandn 1.0 nandp 0.5 norp 1.5 norn 0.4}
    vl_sdrv_2 {wp 12 wn 8 fbn 0.3 fbp 0.45 nandn 2.0 nandp 0.5 norp 3.0 norn 0.4}
}
# (-variants {name sizes ...} runs the final figures for other sizes, e.g. the candidates)
if {[info exists opt(-variants)]} { set chosen $opt(-variants) }

# --- the bench's figures of one variant at one length and corner (tasks for lb::runall) -------------
namespace eval sr {
    # step, the PRBS at link::rate (the strong driver's charge over the measured period read from the
    # deck's .meas), and with bisect 1 the maximum rate
    proc tasks {var cdl len corner {bisect 0} {opts {}}} {
        set key [list $var $len $corner]; set tag $var/$len/$corner
        set T [expr {1.0 / $link::rate}]; set P0 [expr {[lb::lead $T] * $T}]
        set lk [sdrv::link $::weak $cdl $::rx $len $corner {*}$opts]
        set lkm [sdrv::link $::weak $cdl $::rx $len $corner {*}$opts -meas [list $P0 [expr {$P0 + $link::bits * $T}]]]
        set L [list [lb::task $lk $corner [list step $link::hold] {} $tag/step [list sr::step $key]] \
            [lb::task $lkm $corner [list prbs $T] {} $tag/prbs [list sr::prbs $key $lb::rundir/$tag/prbs $corner]]]
        if {$bisect} { lappend L {*}[lb::bisect $lk $corner $tag put $key] }
        return $L
    }
    proc step {key r} {
        dict for {e v} [dict get $r delay] { put $key delay_$e $v }
        foreach e {rise fall} { put $key far_$e [dict get $r far $e] }
        return {}
    }
    proc prbs {key dir corner r} {
        put $key rate_ok [dict get $r ok]
        foreach k {median worst} { put $key delay_prbs_$k [dict get $r $k] }
        put $key energy_rate [dict get $r energy]
        put $key eye_rate [dict get $r eye]
        if {![dict get $r ok]} { put $key why_rate [join [lrange [dict get $r why] 0 1] {; }] }
        set f [open $dir/log]; set log [read $f]; close $f
        if {![regexp -line {^qsdrv\s+=\s+([-+0-9.eE]+)} $log -> q]} { error "$dir: no qsdrv" }
        put $key energy_rate_strong [expr {$q * [lindex [dict get $link::corners $corner] 1] * 1e12 / $link::bits}]
        return {}
    }
    proc bound {key e r} { put $key delay_$e [dict get $r delay $e]; put $key far_$e [dict get $r far $e]; return {} }
    proc conv {key tag kind r} {
        if {$kind eq "step"} { put $key conv_${tag}_delay [dict get $r delay mean] } else {
            put $key conv_${tag}_energy [dict get $r energy]; put $key conv_${tag}_median [dict get $r median]
        }
        return {}
    }
    # a step run of the link with the feedback threshold moved by -shift: the strong driver's mean
    # supply currents (VDD and VSS) over the last 2 ns of each 10 ns hold (A high, then low)
    proc shifttask {var cdl len corner shift} {
        set H $link::hold
        set lk [sdrv::link $::weak $cdl $::rx $len $corner -shift $shift]
        set b [dict get $lk body]
        foreach {n a} [list hi [expr {1 + $H}] lo [expr {1 + 2 * $H}]] {
            foreach {s src} {p vsdrv n vsdrn} { append b "\n.meas tran i${s}_$n avg i($src) from=[lb::fmt [expr {$a - 2}]]n to=[lb::fmt $a]n" }
        }
        dict set lk body $b
        set tag $var/$len/$corner/shift$shift
        return [lb::task $lk $corner [list step $H] {} $tag [list sr::shifted [list $var $len $corner] $shift $lb::rundir/$tag]]
    }
    proc shifted {key shift dir r} {
        set f [open $dir/log]; set log [read $f]; close $f
        foreach k {ip_hi in_hi ip_lo in_lo} {
            if {![regexp -line "^${k}\\s+=\\s+(\[-+0-9.eE\]+)" $log -> v]} { error "$dir: no $k" }
            put $key tshift${shift}_$k $v
        }
        put $key tshift${shift}_delay [dict get $r delay mean]
        return {}
    }
}
proc sizeput {var sizes} {
    dict for {k v} [dict merge $sdrv::defaults $sizes] { put [list $var - -] size_$k $v }
    dict for {k v} [sdrv::fingerlist $sizes] { put [list $var - -] ng_$k $v }
}

# the sweep's grids: variant name -> sizes.  1: strong pair (wn about 2/3 wp) x gate scale g (NAND/NOR =
# g x the defaults x wp/12, so g sets the loop's speed whatever wp) x feedback inverter P/N.  2: around
# P/N 1.5: the gates' turn-on devices (NAND nFETs, NOR pFETs) scaled by a, turn-off devices (NAND pFETs,
# NOR nFETs) by b, the feedback inverter by c.
proc grid {n} {
    set G {}
    set scale {{s k x wp} { dict set s $k [expr {max(0.15, [dict get $sdrv::defaults $k] * $x * $wp / 12.0)}] }}
    if {$n == 1} {
        foreach {wp wn} {4 3 8 5.5 12 8 16 11} { foreach g {0.5 1 2} { foreach fbp {0.3 0.45 0.75} {
            set s [dict create wp $wp wn $wn fbn 0.3 fbp $fbp]
            foreach k {nandn nandp norp norn} { set s [apply $scale $s $k $g $wp] }
            dict set G p${wp}_g${g}_f$fbp $s
        }}}
    } else {
        foreach {wp wn} {6 4 8 5.5 12 8 16 11 20 13.5} { foreach a {1 2} { foreach b {1 3} { foreach c {1 2} {
            set s [dict create wp $wp wn $wn fbn [expr {0.3 * $c}] fbp [expr {0.45 * $c}]]
            foreach k {nandn norp} { set s [apply $scale $s $k $a $wp] }
            foreach k {nandp norn} { set s [apply $scale $s $k $b $wp] }
            dict set G p${wp}_a${a}_b${b}_c$c $s
        }}}}
    }
    return $G
}
if {$opt(-mode) eq "sweep"} {
    # typical corner at each length; grid 2 also the slow corner at the longest wire
    set slow [lindex [dict keys $link::corners] 1]
    set T {}
    dict for {var s} [grid $opt(-grid)] {
        set cdl [sdrv::cdl $s $out/cdl/$var.cdl]
        sizeput $var $s
        dict for {k v} [sdrv::fire $cdl $typ $out/dc/$var] { put [list $var - $typ] $k $v }
        foreach len $wire::lengths { lappend T {*}[sr::tasks $var $cdl $len $typ] }
        if {$opt(-grid) == 2} { lappend T {*}[sr::tasks $var $cdl [lindex $wire::lengths end] $slow] }
    }
    set dcsecs [expr {([clock milliseconds] - $t0) / 1000}]
    puts "$cms::runs DC runs in $dcsecs s"
    lb::runall $T $opt(-jobs)
} else {
    # --- final: every length and corner ---------------------------------------------------------
    set T {}
    dict for {var s} $chosen {
        set cdl [sdrv::cdl $s $out/cdl/$var.cdl $var]
        # a committed cell (link/cms/strong/<variant>.cdl) is what is simulated; its sizes must be these
        set ref $top/link/cms/strong/$var.cdl
        if {[file exists $ref]} {
            set f [open $ref]; set a [read $f]; close $f; set f [open $cdl]; set b [read $f]; close $f
            if {$a ne $b} { puts stderr "strong_run: $ref is not the CDL of the sizes in `chosen'"; exit 1 }
            set cdl $ref
        }
        sizeput $var $s
        foreach corner [dict keys $link::corners] {
            dict for {k v} [sdrv::fire $cdl $corner $out/dc/$var/fire/$corner] { put [list $var - $corner] $k $v }
            foreach len $wire::lengths {
                set key [list $var $len $corner]
                # DC: levels and currents; the same with the threshold moved by +-30 mV
                foreach sh {{} -0.03 0.03} {
                    set o [sdrv::op [sdrv::link $weak $cdl $rx $len $corner -split 1 {*}[expr {$sh eq "" ? "" : "-shift $sh"}]] \
                        $corner $out/dc/$var/op$sh/$len/$corner]
                    set pre [expr {$sh eq "" ? "op" : "sh${sh}_op"}]
                    foreach d {0 1} { dict for {k v} [dict get $o $d] { put $key $pre${d}_$k $v } }
                }
                lappend T {*}[sr::tasks $var $cdl $len $corner 1] [sr::shifttask $var $cdl $len $corner -0.03] [sr::shifttask $var $cdl $len $corner 0.03]
            }
        }
    }
    # the wire + receiver bound: the near end forced (a voltage source, no resistance) from its settled
    # level to the far rail at the input's edge: rise from the settled low level to VDD, fall from the
    # settled high level to 0 (settled levels: the first variant's DC points, the same for every variant)
    set v1 [lindex [dict keys $chosen] 0]
    foreach corner [dict keys $link::corners] {
        set vdd [lindex [dict get $link::corners $corner] 1]
        foreach len $wire::lengths {
            set lo [dict get $R [list $v1 $len $corner] op0_near]; set hi [dict get $R [list $v1 $len $corner] op1_near]
            foreach {e expr} [list rise "$lo + v(A) * [expr {($vdd - $lo) / $vdd}]" fall "v(A) * [expr {$hi / $vdd}]"] {
                set b $out/cdl/bound_${e}_${len}_$corner.spice
                set f [open $b w]; puts $f ".subckt bound A Y VDD VSS\nB1 Y 0 V = $expr\n.ends bound"; close $f
                lappend T [lb::task [lb::cmsline $b $rx $len $corner] $corner [list step $link::hold] {} bound/$len/$corner/$e \
                    [list sr::bound [list bound $len $corner] $e]]
            }
        }
    }
    # convergence: the first variant, 6 mm, typical: twice the sections per mm, half the time step
    set var [lindex [dict keys $chosen] 0]; set cdl $out/cdl/$var.cdl
    set len [lindex $wire::lengths end]
    foreach {tag lopts bopts} [list base {} {} fine [list -sections [expr {2 * $wire::sections}]] \
            [list -tmax [expr {$link::tmax / 2.0}] -per_bit [expr {2 * $link::per_bit}]]] {
        set lk [sdrv::link $weak $cdl $rx $len $typ {*}$lopts]
        lappend T [lb::task $lk $typ [list step $link::hold] $bopts $var/converge/$tag/step [list sr::conv [list $var $len $typ] $tag step]] \
            [lb::task $lk $typ [list prbs [expr {1.0 / $link::rate}]] $bopts $var/converge/$tag/prbs [list sr::conv [list $var $len $typ] $tag prbs]]
    }
    set dcsecs [expr {([clock milliseconds] - $t0) / 1000}]
    puts "$cms::runs DC runs in $dcsecs s"
    lb::runall $T $opt(-jobs)
    source $top/link/cms/strong/mc.tcl
}
set secs [expr {([clock milliseconds] - $t0) / 1000}]
puts "$lb::runs transient runs on $opt(-jobs) jobs, $secs s in all"
proc rel {f} { global top; return [expr {[string first $top/ $f] == 0 ? [string range $f [string length $top/] end] : $f}] }
set f [open $out/$opt(-mode).tsv w]
puts $f "# vireo-link strong driver study (link/cms/strong/strong_run.tcl -mode $opt(-mode)); V, A, ns, pJ per bit, Gb/s, um"
puts $f "# weak driver: [rel $weak]\n# receiver: [rel $rx]\n# latch: $link::latch ([rel $lb::kitdir/$link::latch.pex.spice])"
puts $f "# run: $cms::runs DC runs one at a time, $lb::runs transient runs on $opt(-jobs) jobs, $secs s in all"
puts $f "variant\tlength_um\tcorner\tfigure\tvalue"
lb::rows $f $R
close $f
puts "wrote $out/$opt(-mode).tsv"
