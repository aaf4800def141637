#!/usr/bin/env tclsh
# Functional check of an extracted netlist: ngspice drives every input vector (up, then back
# down, so every output must both rise and fall) and the sampled outputs must equal what the
# cell's Verilog function gives for the same vectors (Icarus).  Combinational cells.
# A current-mode cell (cells/<c>/<c>.cms.tcl) runs with its partner's extracted netlist (-partner, by
# default build/ext/<p>/<p>.pex.spice): a driver's line terminated by its receiver and read against
# that receiver's Vm (a second copy, its line left to itself): 1 when more than S/2 above Vm, 0 when
# more than S/2 below; a receiver's line driven by its driver from the CMOS input.  A driver that works
# beside another (`companion': the strong one beside the weak) has that one on its line, same input.
# usage: tclsh scripts/funcsim.tcl -cell C -netlist N.pex.spice -corner typ_1p20V_25C -dir RUNDIR
# Prints each mismatch; exit 0 all equal, 1 otherwise, 2 nokit.
set top [file dirname [file dirname [file normalize [info script]]]]
source $top/tech/kit.tcl
source $top/scripts/spice.tcl
kit::require spiceinit mosmodels
array set a $argv
set cell $a(-cell); set dir [file normalize $a(-dir)]; set net [file normalize $a(-netlist)]
lassign [dict get $kit::corners $a(-corner)] sect vdd temp
file mkdir $dir

# ports from the ANSI header of cells/<c>/<c>.v
set f [open $top/cells/$cell/$cell.v]; set v [read $f]; close $f
regexp "module\\s+$cell\\s*\\((\[^)\]*)\\)" $v -> hdr
set ins {}; set outs {}
foreach p [split $hdr ,] {
    if {[regexp {(input|output)\s+(?:wire\s+)?(\w+)} $p -> d n]} { lappend [expr {$d eq "input" ? "ins" : "outs"}] $n }
}
set n [llength $ins]
set seq {}
for {set k 0} {$k < (1 << $n)} {incr k} { lappend seq $k }
set seq [concat $seq [lrange [lreverse $seq] 1 end]]

# expected: the Verilog function, vector by vector
set tb [open $dir/tb.v w]
puts $tb "module tb; reg \[[expr {max($n,1)-1}]:0\] in; wire \[[expr {[llength $outs]-1}]:0\] out;"
puts $tb "  $cell dut ([join [concat [lmap p $ins {set p ".$p\(in\[[expr {$n - 1 - [lsearch $ins $p]}]\])"}] [lmap p $outs {set p ".$p\(out\[[lsearch $outs $p]\])"}]] {, }]);"
puts $tb "  initial begin"
foreach k $seq { puts $tb "    in = $k; #1 \$display(\"%b\", out);" }
puts $tb "  end\nendmodule"
close $tb
exec iverilog -o $dir/tb.vvp $dir/tb.v $top/cells/$cell/$cell.v
set expect [lmap l [split [string trim [exec vvp -n $dir/tb.vvp]] \n] {string trim $l}]

# measured: the extracted netlist
set T 2e-9; set tr 20e-12
lassign [lrange [spice::subckts [exec cat $net]] 0 1] sub ports
# an instance of an extracted subckt, its ports renamed by conn (the others keep their names)
proc xinst {name file conn} {
    lassign [lrange [spice::subckts [exec cat $file]] 0 1] s ps
    return "$name [join [lmap q $ps {expr {[dict exists $conn $q] ? [dict get $conn $q] : $q}}]] $s"
}
set cms {}
if {[file exists $top/cells/$cell/$cell.cms.tcl]} {
    set cms [regsub -all -line {^\s*#.*$} [exec cat $top/cells/$cell/$cell.cms.tcl] ""]
    set partner [dict get $cms [expr {[dict get $cms role] eq "driver" ? "receiver" : "driver"}]]
    if {![info exists a(-partner)]} { set a(-partner) $top/build/ext/$partner/$partner.pex.spice }
    set rxcms [expr {[dict get $cms role] eq "driver" ? [regsub -all -line {^\s*#.*$} [exec cat $top/cells/$partner/$partner.cms.tcl] ""] : $cms}]
    set S [lindex [dict get $rxcms swing pp] 0]
    set line [dict get $cms line]
}
set d [open $dir/func.sp w]
puts $d "* $cell functional check, $a(-corner)\n.lib cornerMOSlv.lib $sect\n.include $net\n.temp $temp\n.option seed=1"
if {[llength $cms]} { puts $d ".include [file normalize $a(-partner)]" }
if {[llength $cms] && [dict exists $cms companion]} {
    set w [dict get $cms companion]
    set wnet $top/build/ext/$w/$w.pex.spice
    puts $d ".include $wnet"
}
puts $d "VDD VDD 0 $vdd\nVSS VSS 0 0"
if {[llength $cms] && [dict get $cms role] eq "driver"} {
    puts $d [xinst XT $a(-partner) [dict create A $line Y t_y]]
    puts $d [xinst XM $a(-partner) [dict create A vm Y m_y]]
    if {[dict exists $cms companion]} { puts $d [xinst XW $wnet [dict create Y $line]] }
}
foreach p $ins {
    set bit [expr {$n - 1 - [lsearch $ins $p]}]
    # PWL: hold each vector for T, 20 ps ramps
    set pwl {}; set t 0
    foreach k $seq {
        set lv [expr {(($k >> $bit) & 1) * $vdd}]
        lappend pwl [format %.6g [expr {$t + ($t > 0 ? $tr : 0)}]] $lv
        set t [expr {$t + $T}]
        lappend pwl [format %.6g $t] $lv
    }
    if {[llength $cms] && $p eq $line} {
        puts $d "V$p ${p}_cmos 0 PWL($pwl)"
        puts $d [xinst XD $a(-partner) [dict create A ${p}_cmos Y $p]]
    } else { puts $d "V$p $p 0 PWL($pwl)" }
}
foreach p $outs { puts $d "C$p $p 0 5f" }
puts $d "X1 $ports $sub"
set tstop [expr {[llength $seq] * $T}]
puts $d ".tran 5p [format %.6g $tstop]\n.control\nset num_threads=1\nrun"
for {set i 0} {$i < [llength $seq]} {incr i} {
    foreach p $outs { puts $d "meas tran s_${p}_$i FIND v($p) AT=[format %.6g [expr {($i + 1) * $T - 0.1e-9}]]" }
    if {[llength $cms] && [dict get $cms role] eq "driver"} { puts $d "meas tran s_vm_$i FIND v(vm) AT=[format %.6g [expr {($i + 1) * $T - 0.1e-9}]]" }
}
puts $d "quit\n.endc\n.end"
close $d
file copy -force [kit::path spiceinit] $dir/.spiceinit
set env(PDK) $kit::name
catch {exec sh -c "cd '$dir' && ngspice -b func.sp" > $dir/func.log 2>@1}
set f [open $dir/func.log]; set log [read $f]; close $f
set bad 0
for {set i 0} {$i < [llength $seq]} {incr i} {
    set want [lindex $expect $i]
    foreach p $outs {
        if {![regexp -nocase -line "^s_${p}_$i\\s*=\\s*(\\S+)" $log -> val]} { puts "no sample of $p at vector $i (see $dir/func.log)"; incr bad; continue }
        set bit [string index $want [expr {[llength $outs] - 1 - [lsearch $outs $p]}]]
        if {[llength $cms] && [dict get $cms role] eq "driver" && $p eq $line} {
            regexp -nocase -line "^s_vm_$i\\s*=\\s*(\\S+)" $log -> vm
            set x [expr {$val - $vm}]
            set got [expr {$x > $S / 2 ? 1 : ($x < -$S / 2 ? 0 : "x")}]
        } else {
            set got [expr {$val > 0.8 * $vdd ? 1 : ($val < 0.2 * $vdd ? 0 : "x")}]
        }
        if {$got ne $bit} { puts "$cell $a(-corner): vector [lindex $seq $i] $p = $val V ($got), Verilog $bit"; incr bad }
    }
}
if {$bad} { exit 1 }
puts "$cell $a(-corner): [llength $seq] vectors match the Verilog function"
