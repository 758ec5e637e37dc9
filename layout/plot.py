#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot.py  picture of the drawn PGA from its GDS
# ---------------------------------------------------------------------------
import argparse

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

#          layer      colour     alpha
STYLE = {(64, 20): ("#f2e6a0", 0.5),    # nwell
         (65, 20): ("#3fa34d", 0.6),    # diffusion
         (66, 20): ("#d33f2f", 0.7),    # poly
         (67, 20): ("#8f6bb3", 0.4),    # li
         (68, 20): ("#3a6fd8", 0.4),    # met1
         (69, 20): ("#d88c3a", 0.4),    # met2
         (70, 20): ("#2fa7a0", 0.35),   # met3
         (71, 20): ("#b0357a", 0.3),    # met4
         (72, 20): ("#777777", 0.3),    # met5
         (89, 44): ("#202020", 0.15)}   # capm


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/gds/pga.gds")
    parser.add_argument("--out", default="doc/pga_layout.png")
    parser.add_argument("--window", type=float, nargs=4, metavar=("X0", "Y0", "X1", "Y1"))
    parser.add_argument("--dpi", type=int, default=110)
    args = parser.parse_args()

    cell = gdstk.read_gds(args.gds).top_level()[0].copy("flat").flatten()
    (x0, y0), (x1, y1) = cell.bounding_box()
    if args.window:
        x0, y0, x1, y1 = args.window
    figure, axes = plt.subplots(figsize=(9, 9 * (y1 - y0) / (x1 - x0) + 0.6))
    for key, (colour, alpha) in STYLE.items():
        shapes = [p.points for p in cell.polygons if (p.layer, p.datatype) == key]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none",
                                               alpha=alpha))
    for text in cell.labels:
        x, y = text.origin
        if x0 <= x <= x1 and y0 <= y <= y1:
            axes.annotate(text.text, (x, y), fontsize=7, ha="center", va="center")
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title("PGA, drawn by layout/pga.py (gdstk), MOS cells from Magic's sky130 generators",
                   fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out, dpi=args.dpi)


if __name__ == "__main__":
    main()
