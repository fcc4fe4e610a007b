# ----------------------------------------------------------------
# plot_layout.py
# PNG of a drawn block
# ----------------------------------------------------------------

import argparse
import os
import sys
import tempfile
from pathlib import Path

import klayout.db as db
import klayout.lay as lay
import matplotlib

matplotlib.use("Agg")
import matplotlib.image as image
import matplotlib.pyplot as plt

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# Activ, GatPoly, Cont, Metal1, Via1, Metal2, Via2, Metal3, NWell, ThickGateOx,
# Metal4, Metal5, MIM, TopMetal1 and the poly resistor marker
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (31, 0), (44, 0),
         (50, 0), (67, 0), (36, 0), (126, 0), (24, 0)}


def render(view, box, path, width):
    height = max(1, round(width * box.height() / box.width()))
    view.zoom_box(box)
    view.save_image_with_options(str(path), width, height, 0, 0, 0, box, False)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot a drawn block from its GDS.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default="fogtiq_tiq")
    parser.add_argument("--slots", type=float, default=3.5, help="width of the close-up in slot pitches")
    args = parser.parse_args(argv)

    gds = Path(args.gds)
    if not gds.is_file() or gds.stat().st_size == 0:
        print(f"plot_layout: {gds}: no GDS", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    layout = view.active_cellview().layout()
    cell = layout.cell(args.cell)
    if cell is None or cell.dbbox().empty():
        print(f"plot_layout: {gds}: no cell {args.cell} with shapes", file=sys.stderr)
        return 1
    view.select_cell(cell.cell_index(), 0)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), LAYER_PROPERTIES))
    # outlines only, which keeps the PNG small
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        node.dither_pattern = 1
    view.set_config("grid-visible", "false")
    view.max_hier()

    whole = cell.dbbox().enlarged(0.5, 0.5)
    drawn = cell.dbbox()
    script = f"layout/{args.cell}.tcl"
    if args.cell != "fogtiq_tiq":
        with tempfile.TemporaryDirectory() as folder:
            render(view, whole, Path(folder) / "whole.png", 1600)
            picture = image.imread(Path(folder) / "whole.png")
        aspect = drawn.height() / drawn.width()
        figure, axis = plt.subplots(1, 1, figsize=(8, max(2.5, min(10, 8 * aspect + 0.8))))
        axis.imshow(picture, interpolation="antialiased")
        axis.set_title(f"{args.cell}, {drawn.width():.1f} x {drawn.height():.1f} um", fontsize=10)
        axis.axis("off")
        figure.suptitle(f"Drawn layout, {gds.name} as written by {script}", fontsize=11)
        figure.tight_layout()
        figure.savefig(args.png, dpi=100)
        return 0

    # whole row, then the high end of the row at a readable scale
    pitch = whole.width() / 17
    close = db.DBox(whole.right - args.slots * pitch, whole.bottom, whole.right, whole.top)
    with tempfile.TemporaryDirectory() as folder:
        render(view, whole, Path(folder) / "whole.png", 2400)
        render(view, close, Path(folder) / "close.png", 1200)
        pictures = [image.imread(Path(folder) / name) for name in ("whole.png", "close.png")]

    figure, axes = plt.subplots(2, 1, figsize=(12, 6.2), gridspec_kw={"height_ratios": [1, 3.2]})
    titles = [f"fogtiq_tiq, whole row, {drawn.width():.1f} x {drawn.height():.1f} um",
              "slots 14, 15 and dummy b"]
    for axis, picture, title in zip(axes, pictures, titles):
        axis.imshow(picture, interpolation="antialiased")
        axis.set_title(title, fontsize=10)
        axis.axis("off")
    figure.suptitle(f"Drawn layout, {gds.name} as written by {script}", fontsize=11)
    figure.tight_layout()
    figure.savefig(args.png, dpi=100)
    return 0


if __name__ == "__main__":
    sys.exit(main())
