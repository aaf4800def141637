# Monte Carlo at the typical corner (sourced by strong_run.tcl -mode final): the kit's mismatch section
# (mos_tt_mismatch), one deck per sample, `.options seed=N' for N = 1..opt(-mc) (per-instance draws,
# reproducible by the seed).  DC only.
#  rx: the receiver alone (its CDL, cells/vl_rx_1: o1 is named there): its termination's Vm (the line
#      level where the receiver draws no current from it) and its amplifier's threshold (o1 = A); the
#      offset is vamp - vterm.
#  link (each chosen variant, each length, every device of the link drawn): the settled near end, input
#      high and low, and the firing margins: the shift of the feedback inverter's threshold (a series
#      source, swept from 0 up to 0.3 V) at which the strong pair's supply current passes 10 uA with
#      the input steady (about 5x the cell's own current; the weak driver's line current is 25 uA).
# Writes OUT/mc.tsv (one row a sample) and summary figures (mean, sigma, min, max) into the results.
namespace eval mc {
    variable rows {}
    proc head {seed} {
        lassign [dict get $link::corners $::typ] model vdd temp
        return [list "* mc seed $seed" ".lib [kit::path mosmodels] ${model}_mismatch" ".options seed=$seed" ".temp $temp"]
    }
    proc rxdeck {seed} {
        set fr [cms::netlist $::opt(-rxcdl)]
        set vdd [lindex [dict get $link::corners $::typ] 1]
        return [join [concat [head $seed] [list ".include $fr" [lb::inst rx $fr [dict create A a Y y VDD vdd VSS 0]] \
            "Vsup vdd 0 $vdd" "Vin a 0 0.6" ".control" "set num_threads=1" "option numdgt=9" \
            "dc vin 0.45 0.75 0.0002" "let d = v(xrx.o1) - v(a)" "let iv = i(vin)" \
            "meas dc vamp when d=0" "meas dc vterm when iv=0" "print vamp vterm" "quit" ".endc" ".end"]] \n]
    }
    proc linkdeck {seed var cdl len} {
        set lk [sdrv::link $::weak $cdl $::rx $len $::typ -split 1 -shift 0]
        set vdd [lindex [dict get $link::corners $::typ] 1]
        set L [head $seed]
        foreach f [dict get $lk includes] { lappend L ".include $f" }
        lappend L [dict get $lk body] "Vsup vdd 0 $vdd" "Vdrv vdd vdd_drv 0" "Vrx vdd vdd_rx 0" "Vin lin 0 $vdd" "Cl lout 0 1f" \
            ".control" "set num_threads=1" "option numdgt=9" \
            "op" "let near1 = v(near)" "let far1 = v(far)" "print near1 far1" \
            "dc vsh 0 -0.3 -0.001" "let ip = i(vsdrv)" "meas dc shift1 when ip=1e-5 cross=1" "print shift1" \
            "alter vin = 0" \
            "op" "let near0 = v(near)" "let far0 = v(far)" "print near0 far0" \
            "dc vsh 0 0.3 0.001" "let ipn = i(vsdrn)" "meas dc shift0 when ipn=1e-5 cross=1" "print shift0" \
            "quit" ".endc" ".end"
        return [join $L \n]
    }
    proc done {what code output secs} {
        variable rows
        lassign $what kind var len seed dir
        set f [open $dir/log]; set p [cms::printed [read $f]]; close $f
        if {$kind eq "rx"} {
            if {![dict exists $p vterm] || ![dict exists $p vamp]} { error "mc: no thresholds in $dir" }
            lappend rows [list rx - $seed vterm [dict get $p vterm]] [list rx - $seed vamp [dict get $p vamp]] \
                [list rx - $seed offset [expr {[dict get $p vamp] - [dict get $p vterm]}]]
        } else {
            foreach k {near1 far1 near0 far0} {
                if {![dict exists $p $k]} { error "mc: no $k in $dir" }
                lappend rows [list $var $len $seed $k [dict get $p $k]]
            }
            # no crossing within the sweep: the margin is more than 0.3 V (written as 0.3)
            lappend rows [list $var $len $seed margin_hi [expr {[dict exists $p shift1] ? -[dict get $p shift1] : 0.3}]] \
                [list $var $len $seed margin_lo [expr {[dict exists $p shift0] ? [dict get $p shift0] : 0.3}]]
        }
        return {}
    }
    proc stats {xs} {
        set n [llength $xs]; set m [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
        set v 0.0; foreach x $xs { set v [expr {$v + ($x - $m) ** 2}] }
        return [list mean $m sigma [expr {sqrt($v / ($n - 1))}] min [tcl::mathfunc::min {*}$xs] max [tcl::mathfunc::max {*}$xs]]
    }
}
set J {}
for {set seed 1} {$seed <= $opt(-mc)} {incr seed} {
    set dir $out/mc/rx/$seed
    lappend J [list [lb::prepare $dir [mc::rxdeck $seed]] [list rx - - $seed $dir]]
    dict for {var s} $chosen {
        foreach len $wire::lengths {
            set dir $out/mc/$var/$len/$seed
            lappend J [list [lb::prepare $dir [mc::linkdeck $seed $var $out/cdl/$var.cdl $len]] [list link $var $len $seed $dir]]
        }
    }
}
jobs::run $J $opt(-jobs) mc::done
set f [open $out/mc.tsv w]
puts $f "# Monte Carlo, $typ, mos_tt_mismatch, seeds 1..$opt(-mc) (link/cms/strong/mc.tcl); V\nvariant\tlength_um\tseed\tfigure\tvalue"
foreach r [lsort -index 2 -integer [lsort -index 0 $mc::rows]] { puts $f [join $r \t] }
close $f
set by {}
foreach r $mc::rows { lassign $r var len seed k v; dict lappend by [list $var $len $k] $v }
dict for {key xs} $by {
    lassign $key var len k
    dict for {s v} [mc::stats $xs] { put [list $var $len $typ] mc_${k}_$s $v }
    put [list $var $len $typ] mc_n [llength $xs]
}
