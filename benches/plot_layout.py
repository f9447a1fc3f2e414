#!/usr/bin/env python3
"""Datasheet plot of the drawn core, with the unit map of the capacitor array."""

import argparse
import re
from pathlib import Path

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "pavic_core.tcl"

# GDS layer, colour and opacity, lowest first
LAYERS = [
    ((64, 20), "#9ecae1", 0.25, "n-well"),
    ((65, 20), "#31a354", 0.6, "diffusion"),
    ((66, 20), "#e6550d", 0.7, "poly"),
    ((68, 20), "#3182bd", 0.35, "met1"),
    ((69, 20), "#756bb1", 0.35, "met2"),
    ((70, 20), "#636363", 0.45, "met3"),
    ((89, 44), "#fdae6b", 0.8, "MIM"),
    ((71, 20), "#de2d26", 0.45, "met4"),
]


def unit_map(script):
    """The 7 x 7 unit map of the array, top row first, as the layout script states it."""
    text = script.read_text()
    found = re.search(r"set map \{(.*?)\n    \}", text, re.S)
    if not found:
        raise SystemExit(f"plot: no unit map in {script}")
    rows = re.findall(r"\{([^{}]*)\}", found.group(1))
    grid = [row.split() for row in rows]
    if len(grid) != 7 or any(len(row) != 7 for row in grid):
        raise SystemExit(f"plot: the unit map in {script} is not 7 x 7")
    return grid


def polygons(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    shapes = []
    for shape in cell.begin_shapes_rec(index).each():
        polygon = shape.shape().polygon.transformed(shape.trans())
        shapes.append([(p.x * layout.dbu, p.y * layout.dbu) for p in polygon.each_point_hull()])
    return shapes


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="build/layout/pavic_core.gds")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--label", required=True, help="the build that made the GDS")
    args = parser.parse_args()

    # Read the layout and the map
    layout = db.Layout()
    layout.read(args.gds)
    top = layout.cell("pavic_core")
    if top is None:
        raise SystemExit(f"plot: no cell pavic_core in {args.gds}")
    grid = unit_map(SCRIPT)
    print(f"plot: {args.gds}, {top.bbox().width() * layout.dbu:.1f} x {top.bbox().height() * layout.dbu:.1f} um")

    # Draw the layers, then name each active unit at its MIM
    figure, axes = plt.subplots(figsize=(8, 4.6))
    for layer, colour, alpha, name in LAYERS:
        shapes = polygons(layout, top, layer)
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha, label=name))
    units = sorted(polygons(layout, top, (89, 44)), key=lambda s: (-round(min(y for _, y in s)), min(x for x, _ in s)))
    centres = [(sum(x for x, _ in s) / len(s), sum(y for _, y in s) / len(s)) for s in units]
    rows = sorted({round(y, 1) for _, y in centres}, reverse=True)
    columns = sorted({round(x, 1) for x, _ in centres})
    if len(rows) != 9 or len(columns) != 9:
        raise SystemExit(f"plot: expected a 9 x 9 array of MIM units, found {len(rows)} x {len(columns)}")
    for x, y in centres:
        row, column = rows.index(round(y, 1)), columns.index(round(x, 1))
        inside = 0 < row < 8 and 0 < column < 8
        name = grid[row - 1][column - 1] if inside else "d"
        axes.text(x, y, name, ha="center", va="center", fontsize=5.5, color="black" if inside else "grey")

    box = top.bbox()
    axes.set_xlim(box.left * layout.dbu - 1, box.right * layout.dbu + 1)
    axes.set_ylim(box.bottom * layout.dbu - 1, box.top * layout.dbu + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.legend(loc="upper right", fontsize=6, ncol=2)
    axes.set_title(f"PAVIC core: array (d = dummy on vss) and comparator ({args.label})", fontsize=8)
    figure.tight_layout()
    figure.savefig(args.output, dpi=110)
    print(f"plot: wrote {args.output}")


if __name__ == "__main__":
    main()
