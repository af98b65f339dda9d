# Usage: drc_input.py IN.gds OUT.gds TOP
# KLayout's sky130 deck reads no pin shapes, and the flow draws a port's metal only as pin
# (datatype 16), so each metal's pin shapes are copied to drawing (20)
import sys

import klayout.db as db

PIN, DRAWING = 16, 20
LAYERS = {"li1": 67, "met1": 68, "met2": 69, "met3": 70, "met4": 71, "met5": 72}

source, target, top = sys.argv[1:4]
layout = db.Layout()
layout.read(source)
if not layout.has_cell(top):
    sys.exit(f"{source} has no cell {top}")
cell = layout.cell(top)
copied = 0
for number in LAYERS.values():
    pins = layout.find_layer(number, PIN)
    if pins is None:
        continue
    shapes = db.Region(cell.shapes(pins))
    copied += shapes.count()
    cell.shapes(layout.layer(number, DRAWING)).insert(shapes)
if copied == 0:
    sys.exit(f"{source} has no pin shapes in {top}")
layout.write(target)
print(f"{copied} pin shapes copied to drawing")
