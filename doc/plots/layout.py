"""Plots the drawn layouts: doc/sh_cds_layout.png and doc/sh_bootswitch_layout.png.

Reads build/layout/CELL.gds, written by `make layout`, and renders it with the kit's KLayout layer
colours. Run it with $PYTHON_EXE (KLayout's Python module), or `make layout-plots`.
"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[2]
LYP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
CELLS = {"sh_cds": (900, 780), "sh_bootswitch": (900, 560)}


def plot(cell, size):
    gds = ROOT / "build/layout" / f"{cell}.gds"
    if not gds.is_file():
        sys.exit(f"{gds} is missing: run `make layout` first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LYP))
    view.max_hier()
    view.zoom_fit()
    out = ROOT / "doc" / f"{cell}_layout.png"
    view.save_image(str(out), *size)
    print(f"wrote {out.relative_to(ROOT)} ({out.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    for name, pixels in CELLS.items():
        plot(name, pixels)
