# Assemble cells as a placer would, outside Magic (Magic's own arrays bridge pSD at the parent
# and hide edge faults).  Odd rows are flipped (FS) to share rails; a cell suffixed :FN is
# mirrored left-right.  Widths come from each cell's prBoundary (189/4).
# usage: python place.py OUT.gds TOP GDSDIR "tap,inv_1:FN,tap;inv_1,tap,..."
import sys, glob, os
import klayout.db as db
out, top, gdsdir, spec = sys.argv[1:5]
ly = db.Layout()
for f in sorted(glob.glob(os.path.join(gdsdir, '*.gds'))):
    ly.read(f)
bnd = ly.layer(189, 4)
def size(name):
    b = db.Region(ly.cell(name).begin_shapes_rec(bnd)).bbox()
    return b.width(), b.height()
t = ly.create_cell(top)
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
ly.write(out)
