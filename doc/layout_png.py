#!/usr/bin/env python3
"""Pictures of the drawn core and of the macro from their GDS, for the README:
doc/plots/core_layout.png and doc/plots/chan_layout.png.

Run with the klayout module (make layout-png, which uses $PYTHON_EXE) after make layout.
"""
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
PICTURES = [("ember_core", "core"), ("ember_chan", "chan")]

# sky130 drawing layers shown, bottom up: n-well, diffusion, poly, metals, MIM
# (layer, datatype), colour, name, KLayout dither pattern (0 solid, 2 and up stipples)
LAYERS = [((64, 20), "#e8e8c8", "nwell", 0), ((65, 20), "#40a040", "diff", 0), ((66, 20), "#c03030", "poly", 0),
          ((67, 20), "#a0a0ff", "li1", 2), ((68, 20), "#4060ff", "met1", 3), ((69, 20), "#c060c0", "met2", 4),
          ((70, 20), "#40c0c0", "met3", 5), ((89, 44), "#ff8080", "capm", 2), ((71, 20), "#e0a020", "met4", 6),
          ((72, 20), "#808080", "met5", 7)]


def save_picture(gds, png, top_name, pixels):
    """Paints LAYERS of gds, whose top cell must be top_name, into png; returns the top cell's box
    in um, or None with the reason printed."""
    if not gds.is_file():
        print(f"error: {gds} is missing")
        return None
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    if top is None or top.name != top_name:
        print(f"error: top cell is {top.name if top else 'missing'}, not {top_name}")
        return None
    view = lay.LayoutView()
    index = view.load_layout(str(gds), True)
    view.clear_layers()
    for (layer, datatype), colour, name, dither in LAYERS:
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = dither
        props.name = name
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), pixels, pixels)
    return top.dbbox()


def main():
    for cell, short in PICTURES:
        box = save_picture(ROOT / f"build/gds/{cell}.gds", ROOT / f"doc/plots/{short}_layout.png", cell, 900)
        if box is None:
            print("run make layout first")
            return 1
        print(f"{short}_width_um = {box.width():.1f}")
        print(f"{short}_height_um = {box.height():.1f}")
        print(f"{short}_area_um2 = {box.width() * box.height():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
