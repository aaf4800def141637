#!/usr/bin/env tclsh
# For the Makefile: the path of a kit file by key (tech/kit.tcl), or the Liberty corners' names.
#   tclsh scripts/kit.tcl magicrc      tclsh scripts/kit.tcl -corners
source [file join [file dirname [file dirname [file normalize [info script]]]] tech kit.tcl]
if {[lindex $argv 0] eq "-corners"} { puts [dict keys $kit::corners]; exit }
puts [kit::path [lindex $argv 0]]
