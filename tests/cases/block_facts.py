# Facts about a merged block GDS for the block tests: the cells it places, and any Metal3 on a
# row's bias track (y = bias_track * m1_pitch from the row origin; mirrored in flipped rows).
# usage: python block_facts.py GDS TOP DEF MAPFILE M1_PITCH BIAS_TRACK ROW_H [plant]
# prints `cells <names>`, `bias <x1,y1,x2,y2 ...>` (um, Metal3 found on a bias track) and
# `unblocked <rows>` (rows whose bias track has no Metal3 routing blockage in the DEF).
# `plant` first draws a wire on the first row's bias track: the check must then report it.
import sys, re
import klayout.db as db
gds, top, deffile, mapfile = sys.argv[1:5]
pitch, track, row_h = float(sys.argv[5]), int(sys.argv[6]), float(sys.argv[7])
ly = db.Layout()
ly.read(gds)
t = ly.cell(top)
names = set(ly.cell(i.cell_index).name for i in t.each_inst())
print("cells " + " ".join(sorted(n for n in names if not n.startswith("VIA_"))))
# Metal3 drawn: the map's NET line for Metal3
m3 = next(tuple(map(int, l.split()[-2:])) for l in open(mapfile)
          if re.match(r"Metal3\s+NET", l))
d = open(deffile).read()
dbu = float(re.search(r"UNITS DISTANCE MICRONS (\d+)", d).group(1))
rows = re.findall(r"^ROW \S+ \S+ (\d+) (\d+) (\S+) DO (\d+) BY 1 STEP (\d+)", d, re.M)
band = db.Region()
hw = 0.005   # a sliver about the track centre: any wire on the track covers it
blk = [tuple(int(v) for v in b) for b in re.findall(
    r"LAYER Metal3 RECT \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)", d)]
unblocked = []
for i, (x, y, orient, n, step) in enumerate(rows):
    off = track * pitch if orient == "N" else row_h - track * pitch
    yc = int(y) / dbu + off
    xa, xb = int(x), int(x) + int(n) * int(step)
    band.insert(db.DBox(xa / dbu, yc - hw, xb / dbu, yc + hw).to_itype(ly.dbu))
    # blocked: a Metal3 blockage spans the row and crosses the track's centre line
    if not any(b[0] <= xa and b[2] >= xb and b[1] < yc * dbu < b[3] for b in blk):
        unblocked.append("ROW_%d" % i)
    if i == 0 and sys.argv[8:] == ["plant"]:
        t.shapes(ly.layer(*m3)).insert(db.DBox(xa / dbu + 1, yc - 0.1, xa / dbu + 3, yc + 0.1))
if not rows:
    sys.exit("block_facts: no rows in " + deffile)
print("unblocked " + " ".join(unblocked))
hit = db.Region(t.begin_shapes_rec(ly.layer(*m3))).merged() & band
print("bias " + " ".join("%g,%g,%g,%g" % (b.left * ly.dbu, b.bottom * ly.dbu, b.right * ly.dbu, b.top * ly.dbu)
                         for b in (p.bbox() for p in hit.each())))
