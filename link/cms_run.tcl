#!/usr/bin/env tclsh
# The current-mode link's figures (issue 7): the weak driver vl_wdrv_1 driving the reference wire into
# the receiver vl_rx_1, at each length of tech/wire.tcl and each link corner, as LINK-SPEC.md defines
# them: DC operating points (settled near/far levels, each cell's supply current, input low and high),
# the receiver's Vm's, the driver's levels unterminated, step delays, the PRBS-7 period at link::rate,
# the maximum rate (bisection as link/run.tcl) with its eye and energy; once (longest wire, typical)
# the same with twice the sections per mm and half the time step; the cells' area (LEF, taps at one
# per link::tap_pitch of row).  The cells are the schematic study's CDL (link/cms/, the default) or,
# with -drv/-rx naming extracted netlists (build/ext: `make link-cms`), the library's layout.
# -drv may name several netlists (a Tcl list): the drivers on the near end, in parallel on one line
# (issue 8's transmitter: the weak driver vl_wdrv_1 and the strong vl_sdrv_1).  Then each cell's
# static current is its own (cms::op, -split 2), the unterminated-driver part is not run (a cell
# alone on its line: the first driver's figures are in its own single-driver results), and the
# data-dependent delay is added: ddd_rate, the PRBS's worst transition delay at link::rate against
# the step's mean delay, and ddd_max, the same at the maximum rate (delay_prbs_worst_max: the worst
# delay of the bisection's highest passing run).  A single driver's results are as they always were.
# Writes OUT/cms-results.tsv.
#   tclsh link/cms_run.tcl [-jobs N] [-out DIR] [-drv FILE|"FILE FILE ..."] [-rx FILE] [-kitdir DIR] [-lef FILE]
set top [file dirname [file dirname [file normalize [info script]]]]
source $top/link/bench.tcl
source $top/link/cms.tcl
source $top/tech/template.tcl
array set opt [list -jobs 4 -out $top/build/link/cms -drv $top/link/cms/vl_wdrv_1.cdl -rx $top/link/cms/vl_rx_1.cdl \
    -kitdir $lb::kitdir -lef $top/build/lib/vireo_link.lef]
array set opt $argv
kit::require mosmodels spiceinit sclef
foreach k {-out -rx -kitdir -lef} { set opt($k) [file normalize $opt($k)] }
set drvs [lmap f $opt(-drv) {file normalize $f}]
if {![llength $drvs]} { puts stderr "cms_run: no driver"; exit 1 }
# one driver: its file, as lb::cmsline and the header always had it; several: the list
set opt(-drv) [expr {[llength $drvs] == 1 ? [lindex $drvs 0] : $drvs}]
set tx [expr {[llength $drvs] > 1}]
set out $opt(-out)
set cms::simdir $out/sim
set lb::kitdir $opt(-kitdir)
foreach f [list {*}$drvs $opt(-rx) $opt(-lef) $lb::kitdir/$link::latch.pex.spice] {
    if {![file exists $f]} { puts stderr "cms_run: $f missing"; exit 1 }
}
file mkdir $out
set t0 [clock milliseconds]
set R {}   ;# {length corner} -> figure -> value
proc put {key fig v} { global R; dict set R $key $fig $v }
# a cell's name from its file (vl_rx_1.cdl, vl_rx_1.pex.spice)
proc cellof {file} { return [lindex [split [file tail $file] .] 0] }

# --- area: the cells and their share of taps (LINK-SPEC) ---------------------------------------------
set tap [lb::lefsize $opt(-lef) ${tpl::prefix}tap]
set row 0.0; set cells 0.0
foreach f [list {*}$drvs $opt(-rx)] {
    lassign [lb::lefsize $opt(-lef) [cellof $f]] w h
    put {- -} area_[cellof $f] [expr {$w * $h}]
    set row [expr {$row + $w}]; set cells [expr {$cells + $w * $h}]
}
set taps [expr {$row / $link::tap_pitch * [lindex $tap 0] * [lindex $tap 1]}]
put {- -} area_taps $taps
put {- -} area [expr {$cells + $taps}]

# --- DC: operating points, Vm's, the driver unterminated (one at a time; the unterminated driver's
# microsecond transients take most of this part; a single driver only) --------------------------------
foreach corner [dict keys $link::corners] {
    # (an extracted receiver's inner nodes have no names: no amplifier Vm)
    set vm [cms::vm $opt(-rx) $corner $out/dc/vm/$corner [expr {![string match *.spice $opt(-rx)]}]]
    dict for {k v} $vm { put [list - $corner] rx_$k $v }
    foreach len $wire::lengths {
        set C [expr {[wire::c] * $len * 1e-3}]
        if {!$tx} {
            set u [cms::unloaded $opt(-drv) $corner $out/dc/unloaded/$len/$corner $C {2 5 20 100 1000}]
            foreach d {0 1} {
                put [list $len $corner] unloaded_dc$d [dict get $u dc$d]
                put [list $len $corner] unloaded_idd$d [dict get $u i$d]
                dict for {t v} [dict get $u tr$d] { put [list $len $corner] unloaded_${t}ns_$d $v }
            }
        }
        # (several drivers: one supply node each, idrv the first's, idrv2 ... the others')
        set lk [lb::cmsline $opt(-drv) $opt(-rx) $len $corner -split [expr {$tx ? 2 : 1}]]
        set o [cms::op $lk $corner $out/dc/op/$len/$corner]
        foreach d {0 1} { foreach k [concat near far lout [lsort [lsearch -all -inline [dict keys [dict get $o $d]] idrv*]] irx] {
            put [list $len $corner] op${d}_$k [dict get $o $d $k]
        } }
    }
}
set dcsecs [expr {([clock milliseconds] - $t0) / 1000}]
puts "$cms::runs DC runs in $dcsecs s"

# --- transients: step, PRBS at link::rate, bisection, convergence (jobs::run) ------------------------
namespace eval cr {
    proc step {key r} {
        dict for {e v} [dict get $r delay] { put $key delay_$e $v }
        foreach e {rise fall} { put $key far_$e [dict get $r far $e] }
        return {}
    }
    proc prbs {key r} {
        put $key rate_ok [dict get $r ok]
        put $key delay_prbs_median [dict get $r median]
        put $key delay_prbs_worst [dict get $r worst]
        put $key energy_rate [dict get $r energy]
        put $key eye_rate [dict get $r eye]
        if {![dict get $r ok]} { put $key why_rate [join [lrange [dict get $r why] 0 1] {; }] }
        return {}
    }
    proc conv {key tag kind r} {
        if {$kind eq "step"} { put $key conv_${tag}_delay [dict get $r delay mean] } else {
            put $key conv_${tag}_energy [dict get $r energy]; put $key conv_${tag}_median [dict get $r median]
        }
        return {}
    }
    # The bisection's runs watched (several drivers): each task's continuation wrapped, so every
    # passing PRBS run's worst delay is kept by its rate (and the tasks the continuation gives are
    # wrapped in turn); the highest passing rate is the maximum rate lb::bisected reports.
    variable worst {}   ;# key -> list of {rate worst}
    proc watch {key t} { return [dict set t cont [list cr::watched $key [dict get $t stim] [dict get $t cont]]] }
    proc watched {key stim cont r} {
        variable worst
        if {[lindex $stim 0] eq "prbs" && [dict get $r ok]} { dict lappend worst $key [list [expr {1.0 / [lindex $stim 1]}] [dict get $r worst]] }
        return [lmap t [{*}$cont $r] {watch $key $t}]
    }
}
set T {}
foreach len $wire::lengths {
    foreach corner [dict keys $link::corners] {
        set lk [lb::cmsline $opt(-drv) $opt(-rx) $len $corner]
        set key [list $len $corner]
        set tag $len/$corner
        set B [lb::bisect $lk $corner $tag put $key]
        if {$tx} { set B [lmap t $B {cr::watch $key $t}] }
        lappend T [lb::task $lk $corner [list step $link::hold] {} $tag/step [list cr::step $key]] \
            [lb::task $lk $corner [list prbs [expr {1.0 / $link::rate}]] {} $tag/prbs [list cr::prbs $key]] {*}$B
    }
}
set len [lindex $wire::lengths end]; set corner [lindex [dict keys $link::corners] 0]
foreach {tag lopts bopts} [list base {} {} fine [list -sections [expr {2 * $wire::sections}]] \
        [list -tmax [expr {$link::tmax / 2.0}] -per_bit [expr {2 * $link::per_bit}]]] {
    set lk [lb::cmsline $opt(-drv) $opt(-rx) $len $corner {*}$lopts]
    lappend T [lb::task $lk $corner [list step $link::hold] $bopts converge/$tag/step [list cr::conv [list $len $corner] $tag step]] \
        [lb::task $lk $corner [list prbs [expr {1.0 / $link::rate}]] $bopts converge/$tag/prbs [list cr::conv [list $len $corner] $tag prbs]]
}
set lb::rundir $out/runs
lb::runall $T $opt(-jobs)
set secs [expr {([clock milliseconds] - $t0) / 1000}]
puts "$lb::runs transient runs on $opt(-jobs) jobs, $secs s in all"
# the data-dependent delay (several drivers): the PRBS's worst transition delay against the step's
# mean, at link::rate where every bit was received, and at the maximum rate
if {$tx} {
    foreach len $wire::lengths {
        foreach corner [dict keys $link::corners] {
            set key [list $len $corner]
            set m [dict get $R $key delay_mean]
            if {[dict get $R $key rate_ok]} { put $key ddd_rate [expr {[dict get $R $key delay_prbs_worst] - $m}] }
            if {[dict get $R $key max_rate] > 0} {
                set top1 [lindex [lsort -real -index 0 [dict get $cr::worst $key]] end]
                if {abs([lindex $top1 0] - [dict get $R $key max_rate]) > 1e-9 * [dict get $R $key max_rate]} {
                    error "cms_run: $key: the highest watched passing rate [lindex $top1 0] is not the maximum rate [dict get $R $key max_rate]"
                }
                put $key delay_prbs_worst_max [lindex $top1 1]
                put $key ddd_max [expr {[lindex $top1 1] - $m}]
            }
        }
    }
}

# the header: what was run (paths under the repository relative), how long it took
proc rel {f} { global top; return [expr {[string first $top/ $f] == 0 ? [string range $f [string length $top/] end] : $f}] }
set f [open $out/cms-results.tsv w]
puts $f "# vireo-link current-mode link (link/cms_run.tcl); V, A, ns, pJ per bit, Gb/s, um2"
foreach d $drvs { puts $f "# driver: [rel $d]" }
puts $f "# receiver: [rel $opt(-rx)]\n# latch: $link::latch ([rel $lb::kitdir/$link::latch.pex.spice])\n# area: [rel $opt(-lef)]"
if {$tx} {
    # what each netlist is (a schematic cell, no parasitics, stands out)
    set kind {apply {{f} { expr {[string match *.pex.spice $f] ? "extracted" : "SCHEMATIC (CDL, no parasitics)"} }}}
    puts $f "# transmitter: [join [lmap d $drvs {cellof $d}] { + }] on one line (every driver's Y on the near end, A on the input)"
    puts $f "# netlists: [join [lmap d [concat $drvs [list $opt(-rx)]] {string cat "[cellof $d] [{*}$kind $d]"}] {, }]"
    set n 1
    puts $f "# currents: op?_idrv [cellof [lindex $drvs 0]][join [lmap d [lrange $drvs 1 end] {string cat ", op?_idrv[incr n] [cellof $d]"}] {}], op?_irx [cellof $opt(-rx)]"
    puts $f "# unterminated: not run (several drivers; [cellof [lindex $drvs 0]] alone: its single-driver results)"
}
puts $f "# run: $cms::runs DC runs one at a time in $dcsecs s, then $lb::runs transient runs on $opt(-jobs) jobs, $secs s in all"
puts $f "length_um\tcorner\tfigure\tvalue"
lb::rows $f $R
close $f
puts "wrote $out/cms-results.tsv"
