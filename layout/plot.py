# Danvera array layout plot

import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# drawn layers, bottom to top
STYLE = [
    ((64, 20), "nwell", "#c8c8ff"),
    ((65, 20), "diff", "#3fa34d"),
    ((65, 44), "tap", "#7fd38a"),
    ((66, 20), "poly", "#d62728"),
    ((67, 20), "li1", "#9467bd"),
    ((68, 20), "met1", "#1f77b4"),
    ((69, 20), "met2", "#ff7f0e"),
    ((70, 20), "met3", "#8c8c8c"),
    ((89, 44), "capm", "#e7c000"),
    ((71, 20), "met4", "#17becf"),
]


def main():
    gds, png = sys.argv[1], sys.argv[2]
    window = [float(v) for v in sys.argv[3:7]] if len(sys.argv) >= 7 else None
    library = gdstk.read_gds(gds)
    top = library.top_level()[0]
    shapes = {}
    for polygon in top.get_polygons():
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)

    # draw each layer with its own colour
    figure, axes = plt.subplots(figsize=(8, 5.5) if window is None else (10, 10), dpi=100)
    for layer, name, colour in STYLE:
        if layer in shapes:
            axes.add_collection(PolyCollection(shapes[layer], facecolor=colour, edgecolor="none",
                                               alpha=0.55, label=name))
    (x0, y0), (x1, y1) = top.bounding_box()
    if window:
        x0, y0, x1, y1 = window
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{top.name}: {x1 - x0:.1f} um x {y1 - y0:.1f} um")
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=8)
    figure.tight_layout()
    figure.savefig(png, metadata={"Description": f"Made by layout/plot.py from {gds}"})
    print(f"wrote {png}")


if __name__ == "__main__":
    main()
