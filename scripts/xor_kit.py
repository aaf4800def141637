# No cell of ours may be a copy of a kit cell: XOR of Activ 1/0, GatPoly 5/0 and Metal1 8/0 of each
# of our cells against each kit standard cell, both moved to the origin of their bounding box (of
# the three layers), in all 8 orientations.  A pair is equal when all three XORs are empty.
# Pairs whose bounding boxes differ in size cannot be equal and are skipped before any XOR.
# usage: python xor_kit.py KIT.gds OURS.gds [...]   prints "EQUAL <ours> <kit> <orientation>";
#        exit 0 none equal, 1 some equal (or nothing compared)
import sys
import klayout.db as db

LAYERS = [(1, 0), (5, 0), (8, 0)]


def cells(path, tops_only):
    """{name: [Region per layer]} flattened, in nm (dbu scaled to 0.001)."""
    ly = db.Layout()
    ly.read(path)
    mag = ly.dbu / 0.001
    if abs(mag - round(mag)) > 1e-9:
        raise SystemExit(f'{path}: dbu {ly.dbu} is not a multiple of 1 nm')
    sc = db.ICplxTrans(round(mag))
    out = {}
    for c in (ly.top_cells() if tops_only else ly.each_cell()):
        regs = []
        for ld in LAYERS:
            li = ly.find_layer(*ld)
            r = db.Region(c.begin_shapes_rec(li)).merged() if li is not None else db.Region()
            regs.append(r.transformed(sc))
        out[c.name] = regs
    return out


def bbox(regs):
    b = db.Box()
    for r in regs:
        b += r.bbox()
    return b


def at_origin(regs):
    b = bbox(regs)
    return [r.moved(-b.left, -b.bottom) for r in regs], (b.width(), b.height())


def main(kit_gds, ours):
    kit = {}
    for name, regs in cells(kit_gds, False).items():
        n, size = at_origin(regs)
        kit.setdefault(size, []).append((name, n))
    equal, xors, pairs = [], 0, 0
    mine = {}
    for g in ours:
        mine.update(cells(g, True))
    for name, regs in sorted(mine.items()):
        for rot in range(4):
            for mirror in (False, True):
                t = db.Trans(rot, mirror, 0, 0)
                n, size = at_origin([r.transformed(t) for r in regs])
                for kname, kn in kit.get(size, []):
                    pairs += 1
                    same = True
                    for a, b in zip(n, kn):
                        xors += 1
                        if not (a ^ b).is_empty():
                            same = False
                            break
                    if same:
                        equal.append((name, kname, str(t)))
    for e in equal:
        print('EQUAL %s %s %s' % e)
    print(f'{len(mine)} cells of ours against {sum(len(v) for v in kit.values())} kit cells, '
          f'8 orientations: {pairs} same-size pairs, {xors} layer XORs, {len(equal)} equal')
    if not mine or not kit:
        print('nothing compared')
        return 1
    return 1 if equal else 0


if __name__ == '__main__':
    sys.exit(main(sys.argv[1], sys.argv[2:]))
