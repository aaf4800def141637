# Shared by the tests: repo paths, the kit, running the flow's own scripts, and the verdict.
# A test runs in its own empty folder (the current directory); REPO is the repository.
set repo $env(REPO)
source $repo/tech/kit.tcl
source $repo/tech/template.tcl
set build $repo/build
source $repo/scripts/spice.tcl
set py [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set errors {}
proc fail {msg} { global errors; lappend errors $msg; puts "FAIL: $msg" }
proc check {cond msg} { if {![uplevel 1 [list expr $cond]]} { fail $msg } }
proc finish {} {
    global errors
    if {[llength $errors]} { puts "[llength $errors] check(s) failed"; exit 1 }
    puts ok; exit 0
}
# A build output the test reads: missing means the build did not run (a failure, not a skip).
proc built {rel} {
    global build
    if {![file exists $build/$rel]} { puts "FAIL: build output $rel missing (run make)"; exit 1 }
    return $build/$rel
}
proc magic {script args} {
    # args: env pairs; runs a flow script in the current folder
    set e {}
    foreach {k v} $args { lappend e $k=$v }
    return [exec env {*}$e magic -dnull -noconsole -rcfile [kit::path magicrc] $script 2>@1]
}
# The flow's DRC on one GDS: returns {} when clean, else the violation lines.
proc drc {gds cell dir} {
    global repo
    if {[catch {exec tclsh $repo/scripts/drc.tcl $gds $cell $dir} out]} {
        regsub {\nchild process exited abnormally$} $out {} out
        return [split $out \n]
    }
    return {}
}
# netgen LVS through scripts/lvs.tcl: returns PASS or FAIL: <why>
proc lvs {layout lcell schem scell tag} {
    global repo
    if {![file exists $layout]} { return "ERROR: no layout netlist $layout" }
    catch {exec env LAYOUT=$layout LCELL=$lcell SCHEM=$schem SCELL=$scell OUT=[pwd]/$tag.rpt \
        SETUP=[kit::path netgen] netgen -batch source $repo/scripts/lvs.tcl > $tag.log 2>@1}
    if {![file exists $tag.rpt.verdict]} { return "ERROR: netgen wrote no verdict (see $tag.log)" }
    set f [open $tag.rpt.verdict]; set v [string trim [read $f]]; close $f
    return $v
}
# A copy of the cell folders with one cell's .mag changed by a regsub (whole lines: the pattern
# may span lines with \n; an empty replacement drops the lines); returns the copy's path.
# A copy of the cell folders (and of any extra cell folders given) in folder dir; returns its path.
proc cellcopy {dir {extra {}}} {
    global repo
    file mkdir $dir
    foreach d [concat [glob -type d $repo/cells/*] $extra] { file copy -force $d $dir/ }
    return [file normalize $dir]
}
proc damaged {cell pattern replacement} {
    cellcopy cells
    set p cells/$cell/$cell.mag
    set f [open $p]; set t [read $f]; close $f
    if {![regsub "(?n)^$pattern\n" $t [expr {$replacement eq "" ? "" : "$replacement\n"}] t]} { puts "FAIL: damage pattern not found: $pattern"; exit 1 }
    set f [open $p w]; puts -nonewline $f $t; close $f
    return [file normalize cells]
}
# Extract one cell (between taps) with the flow's script into ./ext; returns the folder.
proc extract {cell {cells ""}} {
    global repo
    file mkdir ext
    set e [list CELL $cell]
    if {$cells ne ""} { lappend e CELLS_DIR $cells }
    set here [pwd]; cd ext
    catch {magic $repo/scripts/extract.tcl {*}$e} out
    cd $here
    return [file normalize ext]
}
# The flow's functional check of an extracted netlist: returns {} or the mismatch lines.
proc funcsim {cell netlist corner dir} {
    global repo
    if {[catch {exec tclsh $repo/scripts/funcsim.tcl -cell $cell -netlist $netlist -corner $corner -dir $dir} out]} {
        return [split $out \n]
    }
    return {}
}
# Logic cells: those whose function module has an output (not the tap, not fillers).
proc logic_cells {} {
    global repo
    set cells {}
    foreach d [lsort [glob -type d $repo/cells/*]] {
        set c [file tail $d]
        set f [open $d/$c.v]; set v [read $f]; close $f
        if {[regexp {\moutput\M} $v]} { lappend cells $c }
    }
    return $cells
}
# Current-mode cells: those with a cells/<c>/<c>.cms.tcl (docs/cms-liberty.md).
proc cms_cells {} {
    global repo
    return [lsort [lmap f [glob -nocomplain $repo/cells/*/*.cms.tcl] {file tail [file dirname $f]}]]
}
# Damage tests: the damaged copy's extraction must fail LVS against the cell's CDL (a real
# mismatch, not a tool error); returns the extraction folder for further checks.
proc lvs_catches {cell cells what} {
    global repo
    set ext [extract $cell $cells]
    set v [lvs $ext/$cell.lvs.spice ctx_$cell $repo/cells/$cell/$cell.cdl $cell lvs]
    puts "LVS on the damaged copy: $v"
    check {[string match "FAIL:*" $v]} "LVS passed $what"
    return $ext
}
# ... and its functional simulation must differ from the Verilog function (first corner).
proc sim_catches {cell ext what} {
    set s [funcsim $cell $ext/$cell.pex.spice [lindex [dict keys $kit::corners] 0] sim]
    puts "simulation: [join $s {; }]"
    check {[lsearch -glob $s "*Verilog*"] >= 0} "simulation passed $what"
}
# The flow's DRC on several contexts of one GDS in one kit run (scripts/drc.tcl with context names,
# the GDS from tests/cases/place.py NAME=SPEC ...): a dict, each context -> {} when clean, else its
# violation lines; key "" -> what fails the run as a whole (no report, unread items, a marker no
# context holds, a context without a verdict, an exit status that disagrees with the lines).
proc drc_contexts {gds top dir contexts} {
    global repo
    set code 0
    if {[catch {exec tclsh $repo/scripts/drc.tcl $gds $top $dir {*}$contexts} out opts]} {
        set code [expr {[lindex [dict get $opts -errorcode] 0] eq "CHILDSTATUS" ? [lindex [dict get $opts -errorcode] 2] : -1}]
        regsub {\nchild process exited abnormally$} $out {} out
    }
    set r [dict create "" {}]
    set verdict {}
    foreach l [split $out \n] {
        if {[regexp {^DRC (\S+): (.*)$} $l - c v] && $c in $contexts} {
            dict lappend verdict $c $v
            if {$v ne "clean"} { dict lappend r $c $l }
        } elseif {$l ne ""} {
            dict lappend r "" $l
        }
    }
    set dirty 0
    foreach c $contexts {
        if {![dict exists $r $c]} { dict set r $c {} }
        if {![dict exists $verdict $c]} {
            dict lappend r "" "no verdict for $c"
        } elseif {"clean" in [dict get $verdict $c] && [llength [dict get $verdict $c]] > 1} {
            dict lappend r "" "$c both clean and not: [dict get $verdict $c]"
        }
        if {[llength [dict get $r $c]]} { set dirty 1 }
    }
    if {$code != ($dirty || [llength [dict get $r ""]] ? 1 : 0)} { dict lappend r "" "drc.tcl exit status $code" }
    return $r
}
# A patch's change to one file done by content, not by place, so that a planted fault still lands when
# the lines around it move: each block of removed lines ('-', in order) must occur exactly once in text
# as consecutive lines and becomes the block's added lines ('+'); a block that only adds lines goes
# after the hunk's last context line before it, which must occur exactly once.  Returns the new text;
# an error names the block that did not land (the fixture then wants remaking, never a silent pass).
proc patch_by_content {patchfile path text} {
    set f [open $patchfile]; set pl [split [read $f] \n]; close $f
    set cur ""; set blocks {}; set old {}; set new {}; set anchor ""; set inhunk 0
    foreach l [concat $pl [list "@@end"]] {
        set c [string index $l 0]
        if {[llength $old] + [llength $new] && ($c ni {- +} || [string match "---*" $l] || [string match "+++*" $l])} {
            if {$cur eq $path} { lappend blocks [list $old $new $anchor] }
            set old {}; set new {}
        }
        if {[regexp {^diff --git a/(\S+) } $l -> cur]} { set inhunk 0; continue }
        if {[string match "@@*" $l]} { set inhunk 1; set anchor ""; continue }
        if {!$inhunk} continue
        switch -- $c {
            - { lappend old [string range $l 1 end] }
            + { lappend new [string range $l 1 end] }
            " " { set anchor [string range $l 1 end] }
            default { set inhunk 0 }
        }
    }
    if {![llength $blocks]} { error "$patchfile: no change to $path" }
    set lines [split $text \n]
    foreach b $blocks {
        lassign $b old new anchor
        set at {}
        if {[llength $old]} {
            for {set i 0} {$i + [llength $old] <= [llength $lines]} {incr i} {
                if {[lrange $lines $i [expr {$i + [llength $old] - 1}]] eq $old} { lappend at $i }
            }
            if {[llength $at] != 1} { error "$patchfile: the lines it removes from $path (`[lindex $old 0]'...) occur [llength $at] times, not once" }
            set lines [lreplace $lines $at [expr {$at + [llength $old] - 1}] {*}$new]
        } else {
            set at [lsearch -all -exact $lines $anchor]
            if {[llength $at] != 1} { error "$patchfile: the line its addition to $path follows (`$anchor') occurs [llength $at] times, not once" }
            set lines [linsert $lines [expr {$at + 1}] {*}$new]
        }
    }
    return [join $lines \n]
}
# A netlist text with subcircuit name's .subckt statement, in whatever form it has (one line, or a line
# and `+' continuations), written again as one line with the given ports (its keyword, name and
# parameters kept): so a planted port-order fault lands on any legal form of the file.
proc with_ports {text name ports} {
    lassign [spice::statement $text $name] a b stmt
    set w [regexp -all -inline {\S+} $stmt]
    set rest [lrange $w [expr {2 + [llength [lindex [spice::parse $stmt] 1]]}] end]
    join [lreplace [split $text \n] $a $b [join [concat [lrange $w 0 1] $ports $rest]]] \n
}
# The same statement split over lines: its name and first k ports on the .subckt line, then either
# each further port on a `+' line of its own with a comment line before it (each 1), or the rest on
# one `+' line (each 0): legal forms that change nothing.
proc split_ports {text name k {each 1}} {
    lassign [spice::statement $text $name] a b stmt
    set w [regexp -all -inline {\S+} $stmt]
    set p [lindex [spice::parse $stmt] 1]
    set rest [lrange $w [expr {2 + [llength $p]}] end]
    set L [list [join [concat [lrange $w 0 1] [lrange $p 0 [expr {$k - 1}]]]]]
    if {$each} {
        foreach x [lrange $p $k end] { lappend L "* (a comment inside the statement)" "+ $x" }
        if {[llength $rest]} { lappend L "+ [join $rest]" }
    } elseif {[llength [concat [lrange $p $k end] $rest]]} { lappend L "+ [join [concat [lrange $p $k end] $rest]]" }
    join [lreplace [split $text \n] $a $b {*}$L] \n
}
# The case c-cdl-continuation done to subcircuit name's statement in whatever form it has: the patch's
# split read from its added lines (how many ports stay on the .subckt line), the statement written
# that way; an error unless the patch splits that statement.
proc patch_split {patchfile name text} {
    set f [open $patchfile]; set pl [split [read $f] \n]; close $f
    set k ""
    foreach l $pl {
        if {[string match "+++*" $l] || [string index $l 0] ne "+"} continue
        set w [regexp -all -inline {\S+} [string range $l 1 end]]
        if {[string equal -nocase [lindex $w 0] .subckt] && [string equal -nocase [lindex $w 1] $name]} { set k [expr {[llength $w] - 2}] }
    }
    if {$k eq ""} { error "$patchfile: no .subckt $name among its added lines" }
    split_ports $text $name $k 0
}
# The two ports a patch of one subcircuit's .subckt statement exchanges, read from its removed and
# added lines (each statement joined as SPICE joins it); an error unless it is one exchange of two.
proc patch_swap {patchfile name} {
    set f [open $patchfile]; set pl [split [read $f] \n]; close $f
    set old {}; set new {}
    foreach l $pl {
        if {[string match "---*" $l] || [string match "+++*" $l]} continue
        switch -- [string index $l 0] { - { lappend old [string range $l 1 end] } + { lappend new [string range $l 1 end] } " " { lappend old [string range $l 1 end]; lappend new [string range $l 1 end] } }
    }
    set o [spice::ports [join $old \n] $name]; set n [spice::ports [join $new \n] $name]
    set d [lmap x $o y $n { if {$x eq $y} continue; list $x $y }]
    if {[llength $d] != 2 || [lindex $d 0] ne [lreverse [lindex $d 1]]} { error "$patchfile: not one exchange of two ports of $name ($o -> $n)" }
    return [lindex $d 0]
}
# A port list with ports a and b exchanged.
proc swap2 {ports a b} {
    set i [lsearch -exact $ports $a]; set j [lsearch -exact $ports $b]
    if {$i < 0 || $j < 0} { error "$a or $b not among the ports ($ports)" }
    lreplace [lreplace $ports $i $i $b] $j $j $a
}
# Half a unit of a printed number's last digit (its exponent read too): the rounding its text carries.
proc half {s} {
    if {![regexp {^-?\d*(?:\.(\d+))?(?:[eE]([-+]?\d+))?$} $s -> d e]} { return 0 }
    if {$e eq ""} { set e 0 }
    expr {0.5 * 10.0 ** ($e - [string length $d])}
}
# A .mag's ports: dict name -> {use class abutment} (use signal/power/ground, class input/output/
# bidirectional, abutment 1 where any of the port's labels says so).  An error where two labels of one
# port disagree on use or class.
proc magports {magtext} {
    set P {}
    foreach {- n use cls ab} [regexp -all -inline -line {^rlabel \S+ -?\d+ -?\d+ -?\d+ -?\d+ -?\d+ (\S+)\nport \d+ \S+ (\w+) (\w+)((?: abutment)?)$} $magtext] {
        set ab [expr {$ab ne ""}]
        if {[dict exists $P $n]} {
            lassign [dict get $P $n] u0 c0 a0
            if {$u0 ne $use || $c0 ne $cls} { error "port $n's labels disagree ($u0 $c0, $use $cls)" }
            set ab [expr {$ab || $a0}]
        }
        dict set P $n [list $use $cls $ab]
    }
    return $P
}
