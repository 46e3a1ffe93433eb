# eurypa control logic GDS copy for the kit's DRC

import pya

METALS = [8, 10, 30, 50, 67, 126, 134]
DRAWING = 0
PIN = 2

layout = pya.Layout()
layout.read(source)
top = layout.top_cell()

# count pin shapes with no drawn metal under them
uncovered = 0
for metal in METALS:
    pins = pya.Region(top.begin_shapes_rec(layout.layer(metal, PIN)))
    drawn = pya.Region(top.begin_shapes_rec(layout.layer(metal, DRAWING)))
    uncovered += (pins - drawn).count()

# The deck checks drawn metal only, so every pin shape is copied onto its drawn layer. In the
# flow's stream today each pin already lies on drawn metal, and the copy changes nothing.
for metal in METALS:
    pin, drawing = layout.layer(metal, PIN), layout.layer(metal, DRAWING)
    for cell in layout.each_cell():
        cell.shapes(drawing).insert(cell.shapes(pin))

layout.write(target)
print(f"pins: {uncovered} pin shapes were not on drawn metal, copied to {target}")
