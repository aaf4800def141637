# needs: none
# Every figure a document of the project states (README.md, docs/, link/, cells/: each Markdown file
# outside tests/fixtures, whose files come from elsewhere) is either held by CI or plainly said not to
# be.  A section (a heading and what follows it up to the next heading of its level or above, the
# preamble being the whole file's) that holds a figure, a number with a unit, must be covered by a
# statement: a paragraph starting `CI holds' or `CI does not hold', in the section itself or in one
# that encloses it.  A `CI holds' paragraph names the tests that hold the figures (tests/stage<N>/
# <name>.tcl), each of which exists and names the document's path (the file it reads).  Whether a
# statement is true is for the tests it names: this check makes sure that none is missing.
# Damage that must be caught (documents written here): a section with a figure and no statement; a
# statement in a sibling section (it does not cover); `CI holds' naming no test, a test that does not
# exist, a test that does not name the document; no document found; a document that cannot be read.
# An enclosing section's statement covering a subsection, a section without figures and a fenced
# block's numbers need no statement.
source $env(REPO)/tests/lib.tcl
set units {ps|ns|fs|fF|pF|nF|pJ|fJ|nJ|mV|V|mA|uA|nA|pA|W|mW|uW|nW|pW|Gb/s|Mb/s|GHz|MHz|um2|mm2|%|CPU-s|CPU-minutes|s|min|ohm/um|ohm|fF/um|pJ/bit|mm|um|nm|C|K|ppm/K}
set figre "(?:^|\[^\\w.\])\\d+(?:\\.\\d+)?(?:e-?\\d+)?\\s?(?:$units)(?!\\w)|(?:^|\[^\\w.\])\\d+(?:\\.\\d+)?x(?!\\w)"

# The documents under root, by path relative to it.
proc documents {root} {
    set r {}
    foreach p [split [exec find $root -name *.md -not -path */.git/* -not -path */build/* -not -path */tests/fixtures/*] \n] {
        if {$p ne ""} { lappend r [string range $p [string length $root/] end] }
    }
    return [lsort $r]
}
# The faults of one document: a list of messages.
proc lint {root rel} {
    global figre
    if {[catch {set f [open $root/$rel]; set text [read $f]; close $f} e]} { return [list "$rel: cannot be read ($e)"] }
    if {[string first \x00 $text] >= 0} { return [list "$rel: not a text file"] }
    # sections: {level title figures statements}; level 1 for the preamble and a `#' heading
    set secs [list [list 1 "(the file's start)" 0 {}]]
    set fence 0; set para {}
    foreach l [concat [split $text \n] [list ""]] {
        if {[regexp {^\s*```} $l]} { set fence [expr {!$fence}]; continue }
        if {$fence} continue
        set s [lindex $secs end]
        if {[regexp {^(#+)\s+(.*)} $l -> hs t]} {
            lappend secs [list [expr {max(1, [string length $hs])}] $t 0 {}]
            set para {}
            continue
        }
        if {[string trim $l] eq ""} { set para {}; continue }
        if {$para eq "" && [regexp {^\s*(?:[-*]\s+)?(?:\*\*)?(CI holds|CI does not hold)\M} $l -> kind]} {
            set para [list $kind]
            lset secs end 3 [concat [lindex $secs end 3] [list [list $kind {}]]]
        } elseif {$para eq ""} { set para other }
        if {[lindex $para 0] eq "CI holds"} {
            set st [lindex $secs end 3]
            lset st end 1 [concat [lindex $st end 1] [regexp -all -inline {tests/stage\d+/\w+\.tcl} $l]]
            lset secs end 3 $st
        }
        lset secs end 2 [expr {[lindex $secs end 2] + [llength [regexp -all -inline -- $figre $l]]}]
    }
    set E {}
    # a section is covered by a statement in itself or in the nearest enclosing section of each level
    for {set i 0} {$i < [llength $secs]} {incr i} {
        lassign [lindex $secs $i] lev title nfig st
        foreach s $st {
            lassign $s kind tests
            if {$kind ne "CI holds"} continue
            if {![llength $tests]} { lappend E "$rel: section `$title': `CI holds' names no test (tests/stage<N>/<name>.tcl)" }
            foreach t [lsort -unique $tests] {
                if {![file exists $root/$t]} { lappend E "$rel: section `$title': `CI holds' names $t, which does not exist"; continue }
                set f [open $root/$t]; set src [read $f]; close $f
                if {[string first $rel $src] < 0} { lappend E "$rel: section `$title': $t, named as holding its figures, does not name $rel" }
            }
        }
        if {!$nfig} continue
        set covered [llength $st]
        set need $lev
        for {set j [expr {$i - 1}]} {$j >= 0 && !$covered} {incr j -1} {
            lassign [lindex $secs $j] jl - - jst
            if {$jl < $need || $j == 0} {
                if {[llength $jst]} { set covered 1 }
                set need $jl
            }
        }
        if {!$covered} { lappend E "$rel: section `$title': $nfig figure(s) and no statement of what CI holds (`CI holds ...' or `CI does not hold ...')" }
    }
    return $E
}

# 1. the project's documents
set docs [documents $repo]
check {[llength $docs] >= 5} "only [llength $docs] documents found under $repo"
foreach d $docs {
    set E [lint $repo $d]
    foreach e $E { fail $e }
    puts "$d: [expr {[llength $E] ? "[llength $E] fault(s)" : "every section with figures covered"}]"
}

# 2. damage, on documents written here
proc spit {f t} { file mkdir [file dirname $f]; set h [open $f w]; puts -nonewline $h $t; close $h }
spit t/tests/stage1/holds.tcl "# reads docs/a.md\n"
spit t/tests/stage1/other.tcl "# reads nothing\n"
set base "# A\n\n## B\n\nCI holds the table: tests/stage1/holds.tcl.\n\n| x | 3.4 fF |\n\n## D\n\nCI does not hold this section's figures (one run).\n\nIt took 12 s.\n"
foreach {what text want} [list \
    "covered: a statement per section" $base {} \
    "covered: the enclosing section's statement" "# A\n\nCI does not hold any figure of this file.\n\n## B\n\n### C\n\n1.5 ns\n" {} \
    "covered: a fence's numbers and a section without figures" "# A\n\nno figures here\n\n```\n12 ps\n```\n" {} \
    "a section with a figure and no statement" "$base\n## C\n\nA delay of 70.2 ps.\n" "section `C': 1 figure" \
    "a ratio alone" "# A\n\n0.236x\n" "section `(the file's start)'|section `A': 1 figure" \
    "a sibling's statement" "# A\n\n## B\n\nCI does not hold this.\n\n## C\n\n3.23 Gb/s\n" "section `C': 1 figure" \
    "`CI holds' naming no test" "# A\n\nCI holds these by a check.\n\n5 um2\n" "names no test" \
    "`CI holds' naming a missing test" "# A\n\nCI holds these: tests/stage1/gone.tcl.\n\n5 um2\n" "gone.tcl, which does not exist" \
    "`CI holds' naming a test that does not read it" "# A\n\nCI holds these: tests/stage1/other.tcl.\n\n5 um2\n" "other.tcl, named as holding its figures, does not name docs/a.md" \
    "a document that is not text" "# A\n\x00\x01" "not a text file"] {
    spit t/docs/a.md $text
    set E [lint [file normalize t] docs/a.md]
    if {$want eq ""} {
        check {![llength $E]} "$what: [join $E {; }]"
    } else {
        check {[llength $E] == 1 && [regexp -- $want [lindex $E 0]]} "$what: expected one fault matching `$want', got: [join $E {; }]"
    }
    puts "$what: [expr {[llength $E] ? [lindex $E 0] : "passes"}]"
}
file delete t/docs/a.md
check {[documents [file normalize t]] eq ""} "no document: found [documents [file normalize t]]"
set E [lint [file normalize t] docs/gone.md]
check {[llength $E] == 1 && [string match "*cannot be read*" [lindex $E 0]]} "a missing document: [join $E {; }]"
finish
