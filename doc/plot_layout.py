#!/usr/bin/env python3
"""Small PNG plots of the drawn core from build/layout/*.gds, with the kit's layer colours.

Run with a Python that has the klayout module ($PYTHON_EXE): python doc/plot_layout.py
Writes doc/layout_CELL.png for each cell named on the command line (default: all three).
"""
import os
import pathlib
import sys

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
LAYERS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
WIDTH = 800


def plot(cell):
    gds = ROOT / "build/layout" / f"{cell}.gds"
    if not gds.exists():
        raise SystemExit(f"plot_layout: {gds} is missing; run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    view.zoom_box(box)
    width = min(WIDTH, int(WIDTH * box.width() / box.height()) + 1) if box.height() > box.width() else WIDTH
    height = int(width * box.height() / box.width())
    out = ROOT / "doc" / f"layout_{cell}.png"
    view.save_image(str(out), width, height)
    print(f"{out.relative_to(ROOT)}: {box.width():.1f} x {box.height():.1f} um")


def main():
    for cell in sys.argv[1:] or ["bgr_bjt", "bgr_res", "bgr_amp"]:
        plot(cell)


if __name__ == "__main__":
    main()
