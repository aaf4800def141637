# LEF against layout: every PIN RECT of every macro must lie on the GDS Metal1 pin shapes (8/2)
# that carry that pin's label (8/25), every labelled pin shape must be covered by the LEF pin,
# and SIZE/ORIGIN must match the prBoundary (189/4).  Pins are compared as regions (union of
# rects), so a shifted, shrunk or grown rect shows up as a difference.  Each PORT of a pin must be
# one piece of metal (its rects touching or overlapping): a router may connect to any shape of a
# PORT and take the rest as joined to it, which shapes joined only through gate poly or a device are not.
# usage: python lef_pins.py LIB.lef GDSDIR     prints "<cell> <pin>: <why>" per fault; exit 0 clean, 1 faults
import sys, os
import klayout.db as db

PIN, TEXT, BND = (8, 2), (8, 25), (189, 4)


def read_lef(path):
    """{macro: {'size': (w,h), 'origin': (x,y), 'pins': {pin: [(layer, x1,y1,x2,y2) ...]},
    'ports': {pin: [[(layer, x1,y1,x2,y2) ...] a PORT]}}} in microns."""
    macros, m, mname, pin, layer, sect = {}, None, None, None, None, None
    with open(path) as f:
        toks = [l.split() for l in f.read().replace(';', ' ; ').split('\n')]
    for t in toks:
        if not t:
            continue
        k = t[0]
        if k == 'MACRO':
            mname, m = t[1], macros.setdefault(t[1], {'size': None, 'origin': (0.0, 0.0), 'pins': {}, 'ports': {}})
        elif m is None:
            continue
        elif k == 'SIZE':
            m['size'] = (float(t[1]), float(t[3]))
        elif k == 'ORIGIN':
            m['origin'] = (float(t[1]), float(t[2]))
        elif k == 'PIN':
            pin, sect = t[1], 'pin'
            m['pins'].setdefault(pin, [])
            m['ports'].setdefault(pin, [])
        elif k == 'PORT' and sect == 'pin':
            m['ports'][pin].append([])
        elif k == 'OBS':
            sect = 'obs'
        elif k == 'LAYER':
            layer = t[1]
        elif k == 'RECT' and sect == 'pin':
            c = [x for x in t[1:] if x != ';']
            if c[0] == 'MASK':
                c = c[2:]
            m['pins'][pin].append((layer,) + tuple(float(x) for x in c[:4]))
            if m['ports'][pin]:
                m['ports'][pin][-1].append(m['pins'][pin][-1])
        elif k in ('POLYGON', 'PATH') and sect == 'pin':
            # not handled: say so rather than skip the shape
            m['pins'][pin].append((layer, k))
        elif k == 'END' and len(t) > 1 and t[1] == mname:
            m, sect = None, None
    return macros


def gds_pins(path, cell):
    """(dbu, prBoundary box, {label: Region}, [faults]) from one cell's GDS, flattened."""
    ly = db.Layout()
    ly.read(path)
    if not ly.has_cell(cell):
        return ly.dbu, None, {}, [f'no cell {cell} in {path}']
    c = ly.cell(cell)
    li = lambda ld: ly.find_layer(*ld)
    reg = lambda ld: db.Region(c.begin_shapes_rec(li(ld))) if li(ld) is not None else db.Region()
    bnd = reg(BND).bbox()
    texts = list(db.Texts(c.begin_shapes_rec(li(TEXT)))) if li(TEXT) is not None else []
    pins, faults = {}, []
    for poly in reg(PIN).merged().each():
        names = {t.string for t in texts if poly.inside(t.position())}
        if len(names) != 1:
            faults.append(f'pin shape {poly} carries labels {sorted(names) or "none"}')
            continue
        pins.setdefault(names.pop(), db.Region()).insert(poly)
    for t in texts:
        if t.string not in pins:
            faults.append(f'label {t.string} at {t.position()} is on no Metal1 pin shape')
    return ly.dbu, bnd, pins, faults


def main(lef, gdsdir):
    faults = []
    macros = read_lef(lef)
    if not macros:
        faults.append(f'- -: no MACRO in {lef}')
    for g in sorted(os.listdir(gdsdir)):
        if g.endswith('.gds') and g[:-4] not in macros:
            faults.append(f'{g[:-4]} -: GDS cell has no MACRO in the LEF')
    for name, m in sorted(macros.items()):
        path = os.path.join(gdsdir, name + '.gds')
        if not os.path.exists(path):
            faults.append(f'{name} -: no GDS {path}')
            continue
        dbu, bnd, pins, gf = gds_pins(path, name)
        faults += [f'{name} -: {x}' for x in gf]
        u = lambda v: int(round(v / dbu))
        if bnd is None or bnd.empty():
            faults.append(f'{name} -: no prBoundary')
            continue
        # our LEF and GDS share the origin; any other placement is not handled here, so flagged
        if m['size'] is None or (u(m['size'][0]), u(m['size'][1])) != (bnd.width(), bnd.height()):
            faults.append(f'{name} SIZE: {m["size"]} vs prBoundary {bnd.width()*dbu:.3f} x {bnd.height()*dbu:.3f}')
        if (u(m['origin'][0]), u(m['origin'][1])) != (-bnd.left, -bnd.bottom) or (bnd.left, bnd.bottom) != (0, 0):
            faults.append(f'{name} ORIGIN: {m["origin"]} with prBoundary at {bnd.left*dbu:.3f},{bnd.bottom*dbu:.3f}')
        for pin in sorted(set(m['pins']) | set(pins)):
            lef_r = db.Region()
            for r in m['pins'].get(pin, []):
                if r[0] != 'Metal1' or len(r) != 5:
                    faults.append(f'{name} {pin}: shape {r} is not a Metal1 RECT')
                    continue
                lef_r.insert(db.Box(u(r[1]), u(r[2]), u(r[3]), u(r[4])))
            # each PORT one piece of metal (Metal1 only here: shapes on other layers are flagged above)
            for i, port in enumerate(m['ports'].get(pin, [])):
                pr = db.Region()
                for r in port:
                    if r[0] == 'Metal1' and len(r) == 5:
                        pr.insert(db.Box(u(r[1]), u(r[2]), u(r[3]), u(r[4])))
                pieces = list(pr.merged().each())
                if len(pieces) != 1:
                    faults.append(f'{name} {pin}: PORT {i + 1} is {len(pieces)} pieces of metal, not one: {[str(p.bbox()) for p in pieces]} (dbu {dbu})')
            if pin in m['pins'] and not m['ports'].get(pin):
                faults.append(f'{name} {pin}: no PORT')
            g = pins.get(pin, db.Region())
            off = lef_r - g
            if not off.is_empty():
                faults.append(f'{name} {pin}: LEF pin off the labelled pin shapes at {[str(p.bbox()) for p in off.merged().each()]} (dbu {dbu})')
            bare = g - lef_r
            if not bare.is_empty():
                faults.append(f'{name} {pin}: labelled pin shapes not covered by the LEF pin at {[str(p.bbox()) for p in bare.merged().each()]} (dbu {dbu})')
    for x in faults:
        print(x)
    print(f'{len(macros)} macros, {len(faults)} faults')
    return 1 if faults else 0


if __name__ == '__main__':
    sys.exit(main(*sys.argv[1:3]))
