"""Plot of a drawn cell"""

import argparse

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# Layers shown, bottom first, with their colours
SHOWN = [
    ((64, 18), "dnwell", "#c0a0a0"),
    ((64, 20), "nwell", "#d8d0a0"),
    ((65, 20), "diff", "#7fbf7f"),
    ((65, 44), "tap", "#4f8f4f"),
    ((66, 20), "poly", "#d04040"),
    ((67, 20), "li", "#a080c0"),
    ((68, 20), "met1", "#4060e0"),
    ((69, 20), "met2", "#e080e0"),
    ((70, 20), "met3", "#40c0c0"),
    ((89, 44), "capm", "#f0a040"),
    ((71, 20), "met4", "#808080"),
]


def plot(gds, cell_name, png, width, window=None):
    library = gdstk.read_gds(gds)
    cells = {cell.name: cell for cell in library.cells}
    if cell_name not in cells:
        raise SystemExit(f"no cell {cell_name} in {gds}")
    cell = cells[cell_name].copy(cell_name + "_flat").flatten()
    (x0, y0), (x1, y1) = cell.bounding_box()
    if window:
        x0, y0, x1, y1 = window
    figure, axes = plt.subplots(figsize=(width, width * (y1 - y0) / (x1 - x0) + 0.4))
    for (layer, datatype), name, colour in SHOWN:
        polygons = cell.get_polygons(layer=layer, datatype=datatype)
        if not polygons:
            continue
        collection = PolyCollection([p.points for p in polygons], facecolors=colour,
                                    edgecolors="none", alpha=0.45, label=name)
        axes.add_collection(collection)
    for label in cell.get_labels():
        if window and not (x0 <= label.origin[0] <= x1 and y0 <= label.origin[1] <= y1):
            continue
        axes.text(*label.origin, label.text, fontsize=6, ha="center", va="center")
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7)
    figure.tight_layout()
    figure.savefig(png, dpi=100)
    print(f"plot: wrote {png}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("png")
    parser.add_argument("--width", type=float, default=8.0, help="figure width in inches")
    parser.add_argument("--window", type=float, nargs=4, help="x0 y0 x1 y1 in um")
    arguments = parser.parse_args()
    plot(arguments.gds, arguments.cell, arguments.png, arguments.width, arguments.window)


if __name__ == "__main__":
    main()
