#!/usr/bin/env tclsh
# Print the path of a kit file by key (tech/kit.tcl), for the Makefile: tclsh scripts/kit.tcl magicrc
source [file join [file dirname [file dirname [file normalize [info script]]]] tech kit.tcl]
puts [kit::path [lindex $argv 0]]
