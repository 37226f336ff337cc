#!/usr/bin/env python3
# ------------------------------------------------------------------
# plot.py  picture of the integ1 layout for the datasheet
# ------------------------------------------------------------------

import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# drawing order, bottom first: (layer, datatype), colour, opacity
LAYERS = [
    ((31, 0), "#d9c27a", 0.35),    # NWell
    ((1, 0), "#3c9a3c", 0.7),      # Activ
    ((5, 0), "#c0392b", 0.7),      # GatPoly
    ((30, 0), "#2e86c1", 0.45),    # Metal3
    ((50, 0), "#8e44ad", 0.45),    # Metal4
    ((67, 0), "#7f8c8d", 0.35),    # Metal5
    ((36, 0), "#e67e22", 0.45),    # MIM
    ((126, 0), "#f1c40f", 0.25),   # TopMetal1
]


def main():
    gds = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/layout/integ1.gds"
    png = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc/integ1_layout.png"
    if not gds.exists():
        sys.exit(f"plot.py: {gds} is missing; run make layout first")
    cells = [cell for cell in gdstk.read_gds(str(gds)).top_level() if cell.name == "integ1"]
    if not cells:
        sys.exit(f"plot.py: no cell integ1 in {gds}")
    top = cells[0]

    figure, axes = plt.subplots(figsize=(7, 8), dpi=110)
    for (layer, datatype), colour, alpha in LAYERS:
        shapes = top.get_polygons(layer=layer, datatype=datatype)
        if shapes:
            axes.add_collection(PolyCollection([shape.points for shape in shapes], facecolors=colour,
                                               edgecolors="none", alpha=alpha))
    (x0, y0), (x1, y1) = top.bounding_box()
    axes.set_xlim(x0 - 5, x1 + 5)
    axes.set_ylim(y0 - 5, y1 + 5)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"integ1, {x1 - x0:.0f} um x {y1 - y0:.0f} um")
    figure.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png)
    print(f"plot.py: wrote {png}")


if __name__ == "__main__":
    main()
