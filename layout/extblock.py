# Magic writes rppd without its EXTBlock (111/0), which the kit's LVS needs to see the device.
# This adds it to every rppd cell as the resistor's outline grown by 0.18 um.
import klayout.db as db

# run as: klayout -zz -r layout/extblock.py -rd gds=build/layout/core.gds
path = gds
layout = db.Layout()
layout.read(path)
poly = layout.layer(5, 0)
body = layout.layer(128, 0)
extblock = layout.layer(111, 0)
for cell in layout.each_cell():
    if cell.name.startswith("rppd"):
        region = db.Region(cell.begin_shapes_rec(poly)) + db.Region(cell.begin_shapes_rec(body))
        cell.shapes(extblock).insert(db.Region(region.bbox()).sized(int(0.18 / layout.dbu)))
layout.write(path)
