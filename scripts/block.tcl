#!/usr/bin/env tclsh
# A routed block: OpenROAD place and route (scripts/pnr.tcl), then the DEF and the cells' GDS
# merged into one GDS (scripts/merge.py).  Used by `make block` and by the block tests.
#   tclsh scripts/block.tcl -netlist V -top NAME -lib LIBERTY -libdir DIR -gdsdir DIR -out DIR
# Writes DIR/NAME.{def,v,odb,gds}, DIR/pnr.log, DIR/merge.log.  Exit 0 ok, 1 failed, 2 nokit.
set top [file dirname [file dirname [file normalize [info script]]]]
source $top/tech/kit.tcl
kit::require techlef lefdefmap
array set o $argv
foreach k {-netlist -top -lib -libdir -gdsdir -out} {
    if {![info exists o($k)]} { puts stderr "block: $k missing"; exit 1 }
    set o($k) [expr {$k eq "-top" ? $o($k) : [file normalize $o($k)]}]
}
file mkdir $o(-out)
set py [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set t0 [clock milliseconds]
# one thread: the block is tiny, and two tests each running a 2-thread openroad on 2 cores took
# 17 s instead of 1 (threads spinning against each other)
if {[catch {exec env NETLIST=$o(-netlist) TOP=$o(-top) LIBDIR=$o(-libdir) LIB=$o(-lib) OUT=$o(-out) \
        openroad -no_init -threads 1 -exit $top/scripts/pnr.tcl > $o(-out)/pnr.log 2>@1}]} {
    puts "block: place and route failed (see $o(-out)/pnr.log)"; exit 1
}
set t1 [clock milliseconds]
if {[catch {exec $py $top/scripts/merge.py $o(-out)/$o(-top).gds $o(-top) $o(-out)/$o(-top).def \
        [kit::path lefdefmap] [kit::path techlef] $o(-libdir)/vireo_link.lef -- \
        {*}[glob $o(-gdsdir)/*.gds] > $o(-out)/merge.log 2>@1}]} {
    puts "block: merge failed (see $o(-out)/merge.log)"; exit 1
}
set f [open $o(-out)/pnr.log]; regexp -line {^pnr: .*} [read $f] summary; close $f
puts "$summary; pnr [expr {($t1 - $t0) / 1000.0}] s, merge [expr {([clock milliseconds] - $t1) / 1000.0}] s"
