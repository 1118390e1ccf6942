"""Renders a drawn layout to a PNG for the documents: python3 doc/layout_png.py GDS PNG [CELL].

The layer colours come from the kit's KLayout layer properties under $PDK_ROOT. doc/img/prescaler_layout.png
is written by this script from build/layout/prescaler.gds (make layout).
"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH = 1000


class LayoutImageError(Exception):
    pass


def kit_layers():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"


def render(gds, png, cell=None, width=WIDTH, layers=None):
    gds, png = Path(gds), Path(png)
    if not gds.is_file():
        raise LayoutImageError(f"{gds}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise LayoutImageError(f"{gds}: not a readable layout ({error})") from error
    if cell is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LayoutImageError(f"{gds}: {len(tops)} top cells, name the one to draw")
        top = tops[0]
    else:
        top = layout.cell(cell)
        if top is None:
            raise LayoutImageError(f"{gds}: no cell {cell}")
    box = top.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise LayoutImageError(f"{gds}: cell {top.name} has no shapes")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), False)
    view.active_cellview().cell = top
    layers = kit_layers() if layers is None else Path(layers)
    if layers.is_file():
        view.load_layer_props(str(layers))
    else:
        view.add_missing_layers()
    view.max_hier()
    margin = 0.03 * max(box.width(), box.height())
    view.zoom_box(box.enlarged(margin, margin))
    height = max(1, round(width * (box.height() + 2 * margin) / (box.width() + 2 * margin)))
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    return width, height


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__.split("\n")[0], file=sys.stderr)
        return 2
    try:
        width, height = render(argv[1], argv[2], argv[3] if len(argv) == 4 else None)
    except LayoutImageError as error:
        print(f"layout_png: {error}", file=sys.stderr)
        return 1
    print(f"wrote {argv[2]} ({width} x {height})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
