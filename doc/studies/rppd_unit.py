# ------------------------------------------------------------------------------
# rppd_unit.py: one interpolator rppd unit with a substrate tap
# ------------------------------------------------------------------------------
# KLayout script: klayout -zz -r doc/studies/rppd_unit.py -rd design=... -rd out=...
import klayout.db as db
import yaml

sizes = yaml.safe_load(open(design))["interp"]["unit"]  # noqa: F821
layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("rppd_unit")
unit = layout.create_cell("rppd", "SG13_dev", {"w": sizes["w"], "l": sizes["l"], "b": "0"})
tap = layout.create_cell("ptap1", "SG13_dev", {"w": "1u", "l": "1u"})
if unit is None or tap is None:
    raise SystemExit("rppd_unit: the kit's SG13_dev PCells are not found; set KLAYOUT_PATH")
top.insert(db.CellInstArray(unit.cell_index(), db.Trans()))
top.insert(db.CellInstArray(tap.cell_index(), db.Trans(unit.bbox().right + 4000, 0)))

# pins on the Metal1 of both heads and of the tap
metal, pin, text = layout.layer(8, 0), layout.layer(8, 2), layout.layer(8, 25)
found = []
shapes = top.begin_shapes_rec(metal)
while not shapes.at_end():
    found.append(shapes.shape().bbox().transformed(shapes.trans()))
    shapes.next()
heads = sorted((box for box in found if box.center().x < unit.bbox().right), key=lambda box: box.center().y)
ground = [box for box in found if box.center().x > unit.bbox().right]
if len(heads) != 2 or not ground:
    raise SystemExit(f"rppd_unit: {len(heads)} heads and {len(ground)} tap shapes on Metal1")
for name, box in (("A", heads[0]), ("B", heads[1]), ("VSS", ground[0])):
    top.shapes(pin).insert(box)
    top.shapes(text).insert(db.Text(name, db.Trans(box.center().x, box.center().y)))
layout.write(out)  # noqa: F821
