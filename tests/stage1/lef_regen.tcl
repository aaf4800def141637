# needs: lef
# The committed LEF views (lib/) equal the ones the flow regenerates (build/lib/): a cell or
# template change that was not carried over with `make update` fails here.
source $env(REPO)/tests/lib.tcl
kit::require magicrc
foreach f {vireo_link.lef vl_site12t.lef} {
    set new [built lib/$f]
    if {![file exists $repo/lib/$f]} { fail "lib/$f missing (make update)"; continue }
    set a [open $repo/lib/$f]; set ta [read $a]; close $a
    set b [open $new]; set tb [read $b]; close $b
    if {$ta ne $tb} {
        # name the first differing line, so the report says what changed
        set la [split $ta \n]; set lb [split $tb \n]
        for {set i 0} {$i < max([llength $la], [llength $lb])} {incr i} {
            if {[lindex $la $i] ne [lindex $lb $i]} break
        }
        fail "lib/$f differs from build/lib/$f at line [expr {$i+1}]: '[lindex $la $i]' vs '[lindex $lb $i]'"
    } else { puts "lib/$f: same" }
}
finish
