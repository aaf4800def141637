#!/usr/bin/env tclsh
# The tools and the kit the committed views were made with (docs/tools.md) against what this
# machine has.  Each tool is asked for its version here; each kit file the flow reads (tech/kit.tcl)
# is fingerprinted (the first 16 hex digits of its sha256).
#   tclsh scripts/versions.tcl [DOC]     exit 0 all as written, 1 a difference or a missing tool or kit
set top [file dirname [file dirname [file normalize [info script]]]]
source $top/tech/kit.tcl
set doc [expr {[llength $argv] ? [lindex $argv 0] : "$top/docs/tools.md"}]
set py [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
# tool -> {command, the regexp whose first group is the version}
set probes [dict create \
    magic    {{magic --version} {^(\S+)}} \
    netgen   {{sh -c {echo quit | netgen -batch}} {Netgen (\S+)}} \
    ngspice  {{ngspice --version} {ngspice-(\S+)}} \
    klayout  {{klayout -v} {KLayout (\S+)}} \
    klayout-python [list [list $py -c {import klayout; print(klayout.__version__)}] {^(\S+)}] \
    openroad {{openroad -version} {^(\S+)}} \
    sta      {{sta -version} {^(\S+)}} \
    iverilog {{iverilog -V} {version (\S+)}} \
    tclsh    {{sh -c {echo 'puts [info patchlevel]' | tclsh}} {^(\S+)}} \
    make     {{make --version} {GNU Make (\S+)}}]
# the doc's rows: | name | version or fingerprint | ...
set f [open $doc]; set text [read $f]; close $f
set want {}
foreach {- k v} [regexp -all -line -inline {^\|\s*`?([A-Za-z][^|`]*?)`?\s*\|\s*`?([^|`\s]+)`?\s*\|} $text] { dict set want $k $v }
set bad 0
proc say {ok what} { global bad; if {!$ok} { incr bad }; puts "[expr {$ok ? "ok  " : "DIFF"}] $what" }
dict for {tool p} $probes {
    lassign $p cmd re
    set tool_exe [lindex $cmd 0]
    if {$tool_exe eq "sh"} { set tool_exe $tool }
    if {[catch {exec which [expr {$tool eq "klayout-python" ? $py : $tool_exe}]}]} { say 0 "$tool: not found on PATH"; continue }
    catch {exec {*}$cmd 2>@1} out
    set got [expr {[regexp -line $re $out -> v] ? $v : "?"}]
    if {![dict exists $want $tool]} { say 0 "$tool: $got, no row in $doc"; continue }
    say [expr {$got eq [dict get $want $tool]}] "$tool: $got (made with [dict get $want $tool])"
}
if {[kit::root] eq "" || ![file isdirectory [kit::root]]} {
    say 0 "kit: $kit::name not found (PDK_ROOT=[expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : {}}])"
} else {
    dict for {key rel} $kit::paths {
        set p [kit::path $key]
        if {![file exists $p]} { say 0 "kit $key: $rel missing"; continue }
        set got [string range [lindex [exec sha256sum $p] 0] 0 15]
        if {![dict exists $want "kit $key"]} { say 0 "kit $key: $got, no row in $doc"; continue }
        say [expr {$got eq [dict get $want "kit $key"]}] "kit $key ($rel): $got (made with [dict get $want "kit $key"])"
    }
}
if {$bad} { puts "$bad difference(s) from $doc" }
exit [expr {$bad ? 1 : 0}]
