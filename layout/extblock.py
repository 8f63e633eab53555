# Adds EXTBlock (111/0) over poly resistors, which Magic's GDS output leaves out:
# klayout -zz -r extblock.py -rd gds=FILE (rewrites FILE)
import klayout.db as db

layout = db.Layout()
layout.read(gds)
top = layout.top_cell()
poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
polyres = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
resistors = (poly + polyres).merged().interacting(polyres)
if resistors.is_empty():
    raise SystemExit("extblock: no poly resistor in " + gds)
# Rppd.d: EXTBlock encloses the resistor's GatPoly by 0.18 um
grown = resistors.sized(int(round(0.18 / layout.dbu)))
top.shapes(layout.layer(111, 0)).insert(grown.merged())
layout.write(gds)
print("extblock: %d resistor(s) in %s" % (resistors.count(), gds))
