"""Plot of the drawn core (build/layout/*.gds from make layout) with KLayout's Python module."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYOUT = os.path.join("build", "layout")
CELLS = ["vga_stage", "gain_ctrl"]
OUT = os.path.join(os.path.dirname(__file__), "core_layout.png")

# sky130 GDS layer/datatype, drawn layers only; KLayout stipple 0 is solid, 1 hollow
LAYERS = [
    ((64, 18), "#b0b0e0", "dnwell", 1),
    ((64, 20), "#d8d8ff", "nwell", 0),
    ((65, 20), "#40b040", "diff", 0),
    ((66, 20), "#d04040", "poly", 0),
    ((67, 20), "#606080", "li1", 2),
    ((68, 20), "#3050ff", "met1", 5),
    ((69, 20), "#ff40a0", "met2", 9),
    ((70, 20), "#20b0b0", "met3", 9),
    ((89, 44), "#e0b000", "capm", 5),
    ((71, 20), "#808000", "met4", 9),
]


def main():
    layout = db.Layout()
    top = layout.create_cell("core")
    x = 0.0
    for name in CELLS:
        path = os.path.join(LAYOUT, f"{name}.gds")
        if not os.path.isfile(path):
            print(f"layout_plot: {path} is missing (run make layout)", file=sys.stderr)
            return 1
        part = db.Layout()
        part.read(path)
        cell = part.cell(name)
        if cell is None:
            print(f"layout_plot: {path} has no cell {name}", file=sys.stderr)
            return 1
        box = cell.dbbox()
        target = layout.create_cell(name)
        target.copy_tree(cell)
        top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        print(f"{name}: {box.width():.2f} x {box.height():.2f} um = {box.width() * box.height():.0f} um2")
        x += box.width() + 10.0

    view = lay.LayoutView()
    view.show_layout(layout, False)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.clear_layers()
    for (number, datatype), colour, name, pattern in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{number}/{datatype}@1"
        properties.fill_color = int(colour[1:], 16)
        properties.frame_color = int(colour[1:], 16)
        properties.dither_pattern = pattern
        properties.name = name
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(OUT, 1400, 500)
    print(f"wrote {OUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
