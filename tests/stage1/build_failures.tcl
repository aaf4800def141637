# needs: views
# A build step that cannot do its work fails loudly, naming the file, and leaves nothing a later
# step trusts.  Each case runs the flow's own Makefile in a copy of the flow (Makefile, scripts,
# tech, cells, lib) in this folder, with one thing broken:
# - a .mag cut short, and one with a malformed line: `make gds` fails naming the file (and the
#   line), writes no GDS, and fails again when rerun (no stale output is taken as up to date);
#   `make update` fails too and leaves lib/ as it was;
# - a .mag whose ports were dropped: `make lef` fails naming it and writes no LEF;
# - the kit missing: `make gds` fails naming the kit's magicrc and writes no GDS;
# - a logic cell without characterization: the Liberty writer fails naming it and writes no file;
# - a LEF without one of the cells: the Liberty writer fails naming the cell and writes no file;
#   and a cell moved into cells/ with an old .mag (as git mv leaves it) makes `make lef' rewrite the LEF.
source $env(REPO)/tests/lib.tcl
kit::require magicrc
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc spit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }
# a fresh copy of the flow; returns its folder
proc flow {tag} {
    global repo
    file mkdir $tag
    foreach d {Makefile scripts tech cells lib} { file copy $repo/$d $tag/ }
    return [file normalize $tag]
}
# make in a copy: {exit-status output}
proc mk {dir args} {
    set rc [catch {exec env {*}[expr {[info exists ::mkenv] ? $::mkenv : {}}] make -C $dir NPROC=1 {*}$args 2>@1} out]
    return [list $rc $out]
}
set mag cells/vl_inv_1/vl_inv_1.mag
set good [slurp $repo/$mag]

# the .mag cut short, and with a malformed rect
set lines [split $good \n]
set at [expr {[lsearch -exact $lines "rect 63 100 225 248"] + 1}]
foreach {tag text want} [list \
    cut [join [lrange $lines 0 19] \n] "$mag: cut short" \
    malformed [string map {"rect 63 100 225 248" "rect 63 100 225 x48"} $good] "$mag:$at: cannot read `rect 63 100 225 x48'"] {
    set d [flow $tag]
    spit $d/$mag $text
    check {[slurp $d/$mag] ne $good} "$tag: the damage did not apply"
    set libsum [exec sh -c "cat $d/lib/* | md5sum"]
    foreach try {first second} {
        lassign [mk $d gds] rc out
        puts "$tag, $try make gds: exit $rc\n[join [lsearch -all -inline [split $out \n] ERROR*] \n]"
        check {$rc != 0} "$tag: $try `make gds' passed"
        check {[string first "ERROR: $d/$want" $out] >= 0} "$tag: $try `make gds' did not say `$want'"
        check {![file exists $d/build/gds/vl_inv_1.gds]} "$tag: $try `make gds' left build/gds/vl_inv_1.gds"
    }
    lassign [mk $d update] rc out
    check {$rc != 0} "$tag: `make update' passed on a failed build"
    check {[exec sh -c "cat $d/lib/* | md5sum"] eq $libsum} "$tag: `make update' changed lib/ from a failed build"
    puts "$tag: make update: exit $rc, lib/ unchanged"
}

# ports dropped: Magic would write a LEF without pins
set d [flow noports]
spit $d/$mag [regsub -all -line {^port .*\n} $good ""]
lassign [mk $d lef] rc out
puts "noports, make lef: exit $rc\n[join [lsearch -all -inline [split $out \n] ERROR*] \n]"
check {$rc != 0 && [string first "ERROR: $d/$mag: no ports" $out] >= 0} "a cell without ports: `make lef' did not fail naming it"
check {![file exists $d/build/lib/vireo_link.lef]} "a cell without ports: a LEF was left"

# the kit missing
set d [flow nokit]
file mkdir empty_pdk
set mkenv [list PDK_ROOT=[file normalize empty_pdk]]
lassign [mk $d gds] rc out
unset mkenv
puts "nokit, make gds: exit $rc\n[join [lsearch -all -inline [split $out \n] ERROR*] \n]"
check {$rc != 0 && [regexp {ERROR: Magic runs with technology .* is the kit's magicrc there \(\S*empty_pdk/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc\)} $out]} \
    "no kit: `make gds' did not fail naming the magicrc"
check {![llength [glob -nocomplain $d/build/gds/*.gds]]} "no kit: GDS files were left"

# a logic cell without characterization results
set d [flow nochar]
file mkdir $d/empty_char $d/out
set rc [catch {exec tclsh $d/scripts/liberty.tcl -char $d/empty_char -lef $repo/lib/vireo_link.lef -out $d/out 2>@1} out]
puts "nochar, liberty.tcl: exit $rc: $out"
check {$rc != 0 && [regexp {ERROR: vl_inv_1 has an output but no characterization} $out]} "Liberty written for a logic cell without characterization"
check {![llength [glob -nocomplain $d/out/*.lib]]} "no characterization: a Liberty file was left"

# a LEF without one of the cells (vl_fill_1's MACRO dropped)
set d [flow nomacro]
file mkdir $d/out
set lef [slurp $repo/lib/vireo_link.lef]
check {[regsub {MACRO vl_fill_1\n.*?END vl_fill_1\n} $lef "" cut] == 1} "nomacro: vl_fill_1's MACRO not found in lib/vireo_link.lef"
spit $d/cut.lef $cut
set rc [catch {exec tclsh $d/scripts/liberty.tcl -char [built char] -lef $d/cut.lef -out $d/out 2>@1} out]
puts "nomacro, liberty.tcl: exit $rc: $out"
check {$rc != 0 && [regexp {ERROR: vl_fill_1 has no MACRO in } $out]} "Liberty written from a LEF without vl_fill_1"
check {![llength [glob -nocomplain $d/out/*.lib]]} "a LEF without a cell: a Liberty file was left"

# a cell moved in with an old .mag: the LEF is made again with it (an older build's LEF lacks it)
set d [flow newcell]
file delete -force $d/cells/vl_fill_1
lassign [mk $d lef] rc out
check {$rc == 0 && ![regexp {MACRO vl_fill_1} [slurp $d/build/lib/vireo_link.lef]]} "newcell: the LEF without vl_fill_1 was not made"
file copy $repo/cells/vl_fill_1 $d/cells/
foreach f [glob $d/cells/vl_fill_1/*] { file mtime $f [expr {[file mtime $d/build/lib/vireo_link.lef] - 100}] }
lassign [mk $d lef] rc out
puts "newcell, make lef after vl_fill_1 came back with an old .mag: exit $rc"
check {$rc == 0 && [regexp {MACRO vl_fill_1} [slurp $d/build/lib/vireo_link.lef]]} "a cell moved in with an old .mag is not in the remade LEF"
finish
