# Loading one of our cells in Magic, the one place for it (scripts/gds.tcl, lef.tcl, extract.tcl).
# Magic creates an empty cell and exits 0 where a .mag is missing, cut short or not a .mag at all
# (and skips a malformed line in silence), and runs without the kit's technology where the magicrc
# is missing: so the file is read here first, and every failure ends the run with `ERROR: <file>: ...`
# on stderr and exit status 1.  Sourced after tech/kit.tcl.
proc vl_die {msg} {
    puts stderr "ERROR: $msg"
    exit 1
}
# The .mag's own syntax, line by line, as our cells are written (magscale 1 2, integer coordinates).
proc vl_magcheck {mag} {
    if {![file readable $mag]} { vl_die "$mag: no such file" }
    set f [open $mag]; set lines [split [string trimright [read $f]] \n]; close $f
    set int {-?[0-9]+}
    set forms [list {^magic$} {^tech \S+$} {^magscale [0-9]+ [0-9]+$} {^timestamp [0-9]+$} {^<< [a-z0-9_]+ >>$} \
        "^rect $int $int $int $int\$" "^rlabel \\S+ $int $int $int $int $int \\S+\$" {^port [0-9]+( \S+)+$} \
        {^string \S+( \S+)*$}]
    if {[lindex $lines 0] ne "magic"} { vl_die "$mag: not a Magic layout (first line `[lindex $lines 0]')" }
    if {[lindex $lines end] ne "<< end >>"} { vl_die "$mag: cut short (no `<< end >>' line)" }
    set n 0
    foreach l $lines {
        incr n
        set ok 0
        foreach re $forms { if {[regexp $re $l]} { set ok 1; break } }
        if {!$ok} { vl_die "$mag:$n: cannot read `$l'" }
    }
    if {![regexp -line "^tech $kit::name\$" [join $lines \n]]} { vl_die "$mag: not drawn for $kit::name" }
}
# Check the file, load the cell from <cdir>/<cell>/, and check what Magic made of it: the kit's
# technology and the cell's fixed bounding box.
proc vl_load {cdir cell} {
    if {[tech name] ne $kit::name} {
        vl_die "Magic runs with technology `[tech name]', not $kit::name: is the kit's magicrc there ([kit::path magicrc])?"
    }
    set mag $cdir/$cell/$cell.mag
    vl_magcheck $mag
    addpath $cdir/$cell
    load $cell
    set bb [property FIXED_BBOX]
    if {[llength $bb] != 4 || [lindex $bb 2] <= [lindex $bb 0]} { vl_die "$mag: Magic read no FIXED_BBOX" }
    return $mag
}
# A file a step wrote must exist and hold something.
proc vl_written {path} {
    if {![file exists $path] || [file size $path] == 0} { vl_die "$path: not written, or empty" }
}
