# KLayout: stream out a routed block (OpenROAD has no write_gds): the DEF's wires, vias and pins
# on the kit's GDS layers (the kit's LEF/DEF map), the cells taken from their own GDS.
# usage: python merge.py OUT.gds TOP DEF MAPFILE TECHLEF LEF... -- CELL.gds...
# Exits 1 if a cell the DEF places has no GDS (it would stream out empty).
import os, sys
import klayout.db as db

out, top, deffile, mapfile = sys.argv[1:5]
rest = sys.argv[5:]
sep = rest.index('--')
# absolute: KLayout looks for relative LEF paths beside the DEF
lefs, gdss = [os.path.abspath(f) for f in rest[:sep]], rest[sep + 1:]

cells = []
for g in gdss:
    ly = db.Layout()
    ly.read(g)
    cells.append(ly)

opt = db.LoadLayoutOptions()
c = opt.lefdef_config
c.map_file = mapfile
c.read_all_layers = False        # only the layers the map names: no blockage or outline layers
c.lef_files = lefs
c.macro_layouts = cells          # FOREIGN cells resolve to these layouts, not to LEF geometry
c.produce_placement_blockages = False
c.produce_blockages = False
c.produce_obstructions = False
c.produce_cell_outlines = False
c.produce_regions = False
ly = db.Layout()
ly.read(deffile, opt)

bad = [x.name for x in ly.each_cell() if x.is_empty()]
if bad:
    print("merge: cells without geometry: " + " ".join(bad))
    sys.exit(1)
t = ly.cell(top)
# keep only what the top cell uses
for x in list(ly.top_cells()):
    if x.cell_index() != t.cell_index():
        x.prune_cell()
ly.write(out)
print("merge: wrote %s (%d cells)" % (out, ly.cells()))
