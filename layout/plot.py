#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot.py  Picture of the amplifier layout for the notes
# ---------------------------------------------------------------------------

import argparse

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# layer, datatype, colour, opacity, in drawing order
SHOWN = [
    (64, 20, "#f2e6b3", 0.6),   # nwell
    (65, 20, "#3cb043", 0.8),   # diff
    (65, 44, "#1f6f2a", 0.8),   # tap
    (66, 20, "#d62728", 0.7),   # poly
    (66, 13, "#8c1c13", 0.9),   # poly resistor body
    (68, 20, "#1f77b4", 0.35),  # met1
    (69, 20, "#9467bd", 0.45),  # met2
    (70, 20, "#17becf", 0.45),  # met3
    (89, 44, "#ff7f0e", 0.6),   # capm
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    args = parser.parse_args()
    cell = gdstk.read_gds(args.gds).top_level()[0]
    figure, axes = plt.subplots(figsize=(6, 6.4), dpi=110)
    for layer, datatype, colour, alpha in SHOWN:
        polygons = [polygon.points for polygon in cell.get_polygons(layer=layer, datatype=datatype)]
        axes.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none", alpha=alpha))
    for label in cell.get_labels():
        axes.text(*label.origin, label.text, fontsize=4, rotation=90, va="bottom", ha="center")
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"amplifier, {x1 - x0:.0f} x {y1 - y0:.0f} um")
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
