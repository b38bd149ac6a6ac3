#!/usr/bin/env python3
"""layout_png.py CELL [OUT.png] [WIDTH] - a picture of a drawn cell's layout.

Reads build/layout/CELL.gds (written by `make layout`) and writes doc/CELL_layout.png,
the cell's generated picture (this script is its generator). Draws the SKY130
layers that tell the floor plan: wells, diffusion, poly, local interconnect, metals 1-5
and the MIM capacitor layer, each as a translucent fill, with the port labels.
Runs under KLayout's Python module: $PYTHON_EXE scripts/layout_png.py CELL.
"""

import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

# (GDS layer, datatype): (fill colour, stipple index or None for solid, label)
LAYERS = [
    ((64, 20), 0x9E9E9E, 1, "nwell"),
    ((65, 20), 0x2E7D32, None, "diff"),
    ((66, 20), 0xC62828, None, "poly"),
    ((67, 20), 0x6A1B9A, 2, "li1"),
    ((68, 20), 0x1565C0, 2, "met1"),
    ((69, 20), 0xEF6C00, 2, "met2"),
    ((70, 20), 0x00838F, 2, "met3"),
    ((71, 20), 0xAD1457, 2, "met4"),
    ((72, 20), 0x4E342E, 2, "met5"),
    ((89, 44), 0xF9A825, 3, "capm"),
]
LABELS = [(68, 5), (69, 5), (70, 5), (71, 5), (72, 5), (68, 16), (69, 16), (70, 16), (71, 16),
          (72, 16)]


def main():
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    cell = sys.argv[1]
    root = pathlib.Path(__file__).resolve().parent.parent
    gds = root / "build" / "layout" / f"{cell}.gds"
    out = pathlib.Path(sys.argv[2]) if len(sys.argv) > 2 else root / "doc" / f"{cell}_layout.png"
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 1200
    if not gds.exists():
        sys.exit(f"layout_png.py: no {gds.relative_to(root)}; run make layout first")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "1")
    view.set_config("default-text-size", "1.2")
    index = view.load_layout(str(gds), True)
    layout = view.cellview(index).layout()
    top = layout.cell(cell)
    if top is None:
        sys.exit(f"layout_png.py: {gds.name} has no cell {cell}")
    view.select_cell(top.cell_index(), index)
    view.clear_layers()
    for (layer, datatype), colour, stipple, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0 if stipple is None else stipple
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    for layer, datatype in LABELS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.frame_color = 0x000000
        props.fill_color = 0x000000
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height = max(200, int(width * box.height() / max(box.width(), 1e-9)))
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(out), width, height)
    print(f"layout_png.py: {out.relative_to(root) if out.is_relative_to(root) else out} "
          f"({box.width():.1f} x {box.height():.1f} um, {width} x {height} px)")


if __name__ == "__main__":
    main()
