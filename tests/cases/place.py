# Assemble cells as a placer would, outside Magic (Magic's own arrays bridge pSD at the parent
# and hide edge faults).  Odd rows are flipped (FS) to share rails; a cell suffixed :FN is
# mirrored left-right.  Widths come from each cell's prBoundary (189/4).
# usage: python place.py OUT.gds TOP GDSDIR "tap,inv_1:FN,tap;inv_1,tap,..."
#        python place.py OUT.gds TOP GDSDIR NAME=SPEC [NAME=SPEC ...]
# The second form places several DRC contexts in one layout for one kit run (scripts/drc.tcl with
# context names): each NAME a subcell of TOP holding SPEC as above, in one row, GAP apart.
import sys, glob, os
import klayout.db as db
# scripts/drc_contexts.py's spacing (the reason is given there); it checks the layout against it.
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', '..', 'scripts'))
from drc_contexts import GAP
out, top, gdsdir = sys.argv[1:4]
specs = sys.argv[4:]
if not specs:
    sys.exit("usage: python place.py OUT.gds TOP GDSDIR SPEC | NAME=SPEC ...")
ly = db.Layout()
for f in sorted(glob.glob(os.path.join(gdsdir, '*.gds'))):
    ly.read(f)
bnd = ly.layer(189, 4)
def size(name):
    b = db.Region(ly.cell(name).begin_shapes_rec(bnd)).bbox()
    return b.width(), b.height()
def place(t, spec):
    y = 0
    for r, row in enumerate(spec.split(';')):
        x = 0
        for item in row.split(','):
            name, _, orient = item.partition(':')
            w, h = size(name)
            mx = orient == 'FN'
            flip = r % 2 == 1
            if not flip and not mx: tr = db.Trans(0, False, x, y)
            elif not flip and mx:   tr = db.Trans(2, True, x + w, y)      # FN
            elif flip and not mx:   tr = db.Trans(0, True, x, y + h)      # FS
            else:                   tr = db.Trans(2, False, x + w, y + h) # S
            t.insert(db.CellInstArray(ly.cell(name).cell_index(), tr))
            x += w
        y += h
t = ly.create_cell(top)
if len(specs) == 1 and '=' not in specs[0]:
    place(t, specs[0])
else:
    # one row keeps the layout's area small: the deck switches its filler tables to tiling above
    # 1e6 um2, which a context checked alone never reaches
    x = 0
    for s in specs:
        name, eq, spec = s.partition('=')
        if not eq or not name or ly.has_cell(name):
            sys.exit(f"place.py: bad or repeated context `{s}'")
        c = ly.create_cell(name)
        place(c, spec)
        b = c.bbox()  # every layer: NWell and pSD reach past the prBoundary
        t.insert(db.CellInstArray(c.cell_index(), db.Trans(0, False, x - b.left, -b.bottom)))
        x += b.width() + int(round(GAP / ly.dbu))
ly.write(out)
