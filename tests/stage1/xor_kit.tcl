# needs: gds
# None of our cells is a kit cell in disguise: scripts/xor_kit.py XORs Activ, GatPoly and Metal1 of
# every cell of ours against every kit standard cell in all 8 orientations.
# Self-check on the same script, with a scratch GDS in this run folder (never in the repo):
# sg13g2_inv_1 copied under our names, as is and rotated+mirrored, must be flagged; a copy with a
# 10 nm notch cut from one Activ corner (same bounding box, so it is XORed) must not be.
source $env(REPO)/tests/lib.tcl
kit::require scgds
set kgds [kit::path scgds]
built gds
proc xor {args} {
    global py repo kgds
    set rc [catch {exec $py $repo/scripts/xor_kit.py $kgds {*}$args 2>@1} out]
    regsub {\nchild process exited abnormally$} $out {} out
    return [list $rc $out]
}
lassign [xor {*}[glob $build/gds/*.gds]] rc out
puts $out
check {$rc == 0} "a cell of ours equals a kit cell (or nothing was compared), see above"

set f [open scratch.py w]
puts $f {
import sys
import klayout.db as db
kit, out = sys.argv[1:3]
src = db.Layout(); src.read(kit)
inv = src.cell('sg13g2_inv_1')
ly = db.Layout(); ly.dbu = src.dbu
def copy(name, trans):
    c = ly.create_cell(name)
    for li in src.layer_indexes():
        info = src.get_info(li)
        r = db.Region(inv.begin_shapes_rec(li)).transformed(trans)
        c.shapes(ly.layer(info)).insert(r)
    return c
copy('vl_fake_inv', db.Trans())
copy('vl_fake_inv_r90m', db.Trans(1, True, 0, 0))
near = copy('vl_fake_inv_near', db.Trans())
act = ly.layer(1, 0)
r = db.Region(near.shapes(act))
b = next(iter(r.each())).bbox()
notched = r - db.Region(db.Box(b.left, b.top - 10, b.left + 10, b.top))
assert notched.area() == r.area() - 100, 'notch missed the Activ corner'
near.shapes(act).clear(); near.shapes(act).insert(notched)
assert near.bbox() == ly.cell('vl_fake_inv').bbox(), 'notch changed the bounding box'
ly.write(out)
}
close $f
exec $py scratch.py $kgds [pwd]/scratch.gds
lassign [xor [pwd]/scratch.gds] rc out
puts "self-check: exit $rc\n$out"
check {$rc == 1} "self-check: the script did not fail on kit copies"
check {[regexp -line {^EQUAL vl_fake_inv sg13g2_inv_1 } $out]} "self-check: exact copy of sg13g2_inv_1 not flagged"
check {[regexp -line {^EQUAL vl_fake_inv_r90m sg13g2_inv_1 } $out]} "self-check: rotated+mirrored copy not flagged"
check {![regexp -line {^EQUAL vl_fake_inv_near } $out]} "self-check: a copy with a 10 nm notch was flagged equal"
finish
