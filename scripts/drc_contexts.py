# The kit DRC's report on one layout holding several contexts (scripts/drc.tcl with context names),
# split by context: each marker goes to the context whose window holds it.
# usage: python drc_contexts.py GDS TOP REPORT CONTEXT...
# prints `DRC <context>: clean' or `DRC <context>: <rule> xN' lines for every context, and
# `DRC contexts: <why>' for anything that makes the split unsafe; exit 0 every context clean,
# 1 otherwise.
#
# Spacing.  The farthest any rule of the kit's decks (main and maximal) looks from a shape is
# LBE.d, 150 um (LBE to the inner edge of EdgeSeal); then LBE.c 100, Padb.b 70, LBE.e/Padb.d/TM2.bR
# 50; among layers a cell draws, LU.a/LU.b's 20 um tap reach.  So contexts must be REACH apart for
# no rule to see two of them at once, and a context's markers lie within REACH of its shapes: its
# window is its bounding box (every layer) grown by REACH, and GAP = 2 * REACH + 20 um keeps the
# windows 20 um apart.  A marker in no window or in two (a chip-wide one, for one) fails the split.
import sys, re
import klayout.db as db
import klayout.rdb as rdb
REACH = 150.0
GAP = 2 * REACH + 20.0
# above this area (ihp-sg13g2.drc: en_tiles) the deck runs its filler tables tiled, which no context
# alone does
TILING_AREA = 1e6
def main():
    gds, top, report = sys.argv[1:4]
    names = sys.argv[4:]
    errors = []
    def bad(msg):
        errors.append(msg)
    if not names or len(set(names)) != len(names):
        bad(f"context names missing or repeated: {names}")

    # the contexts from the layout itself: each named one placed once, directly under TOP, nothing else
    ly = db.Layout()
    ly.read(gds)
    win = {}
    owners = {}  # the contexts each cell lies in
    if not ly.has_cell(top):
        bad(f"no cell {top} in {gds}")
    else:
        t = ly.cell(top)
        if not t.is_top():
            bad(f"{top} is placed in another cell")
        for li in ly.layer_indexes():
            if not t.shapes(li).is_empty():
                bad(f"{top} holds shapes of its own (layer {ly.get_info(li)}): they belong to no context")
        placed = {}
        for inst in t.each_inst():
            n = inst.cell.name
            if n not in names:
                bad(f"{top} places {n}, not a named context")
            elif inst.is_regular_array() or n in placed:
                bad(f"context {n} placed more than once")
            else:
                placed[n] = inst.dbbox()
        for n in placed:
            c = ly.cell(n)
            for ci in [c.cell_index()] + list(c.called_cells()):
                owners.setdefault(ly.cell(ci).name, set()).add(n)
        for n in names:
            if n not in placed:
                bad(f"context {n} not placed in {top}")
            elif placed[n].empty():
                bad(f"context {n} is empty")
            else:
                win[n] = placed[n].enlarged(REACH, REACH)
        ok = sorted(win)
        for i, a in enumerate(ok):
            for b in ok[i + 1:]:
                pa, pb = placed[a], placed[b]
                gap = max(pb.left - pa.right, pa.left - pb.right, pb.bottom - pa.top, pa.bottom - pb.top)
                if gap < GAP - 1e-6:
                    bad(f"contexts {a} and {b} {gap:.2f} um apart, under {GAP:.0f}")
        if t.dbbox().area() >= TILING_AREA:
            bad(f"{top} spans {t.dbbox().area():.0f} um2: the deck would tile it (place the contexts in a row)")

    # the report: every item read, each placed in top coordinates through its cell's references
    count = {n: {} for n in names}
    try:
        text = open(report).read()
        r = rdb.ReportDatabase("")
        r.load(report)
    except Exception as e:
        print(f"DRC contexts: cannot read the report {report}: {e}")
        sys.exit(1)
    if r.top_cell_name != top:
        bad(f"the report is for {r.top_cell_name}, not {top}")
    raw = len(re.findall(r"<item>", text))
    items = list(r.each_item())
    if raw != len(items):
        bad(f"the report holds {raw} items, {len(items)} read")
    cells = {c.rdb_id(): c for c in r.each_cell()}
    def placements(cid, depth=0):
        """the transformations into TOP of each placement of a report cell"""
        c = cells.get(cid)
        if c is None or depth > 50:
            return None
        if c.name() == top:
            return [db.DCplxTrans()]
        out = []
        for ref in c.each_reference():
            up = placements(ref.parent_cell_id, depth + 1)
            if up is None:
                return None
            out += [tr * ref.trans for tr in up]
        return out
    for k, it in enumerate(items):
        cat = r.category_by_id(it.category_id())
        rule = cat.path().replace("'", "") if cat else None
        boxes = []
        for v in it.each_value():
            if v.is_box(): boxes.append(v.box())
            elif v.is_polygon(): boxes.append(v.polygon().bbox())
            elif v.is_edge_pair(): boxes.append(v.edge_pair().bbox())
            elif v.is_edge(): boxes.append(v.edge().bbox())
            elif v.is_path(): boxes.append(v.path().bbox())
            elif v.is_text(): boxes.append(v.text().bbox())
            else: boxes.append(None)
        pl = placements(it.cell_id())
        if not rule or not boxes or any(b is None for b in boxes) or not pl:
            bad(f"item {k + 1} ({rule}): cannot read its rule, geometry or cell placement")
            continue
        bb = db.DBox()
        for b in boxes:
            bb += b
        # a marker in a cell below TOP must lie in a context that holds that cell (the report may
        # name a variant `cell:...')
        cname = cells[it.cell_id()].name().split(":")[0]
        for tr in pl:
            m = bb.transformed(tr)
            held = [n for n, w in win.items() if m.inside(w)]
            if len(held) != 1:
                bad(f"{rule} marker at {m} lies in {len(held)} context windows {held}")
            elif cname != top and held[0] not in owners.get(cname, ()):
                bad(f"{rule} marker of cell {cname} lies in the window of {held[0]}, which does not hold it")
            else:
                count[held[0]][rule] = count[held[0]].get(rule, 0) + 1

    for n in names:
        if n not in win:
            continue
        if count[n]:
            for rule, k in sorted(count[n].items()):
                print(f"DRC {n}: {rule} x{k}")
        else:
            print(f"DRC {n}: clean")
    for e in errors:
        print(f"DRC contexts: {e}")
    sys.exit(1 if errors or any(count.values()) else 0)

if __name__ == "__main__":
    main()
