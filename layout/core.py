# Danvera core placement: the drawn array, bit drivers and phase generator as they
# would be assembled, with the distances that the estimated wiring between them in
# ip/danvera.spice uses. It places the three blocks' GDS and draws no wire: the
# wiring between blocks stays an estimate until the core is routed.
#
#   python3 layout/core.py BUILD_DIR PNG
#
# reads BUILD_DIR/array.gds, drivers.gds and phasegen.gds (make layout), writes
# BUILD_DIR/core.gds, prints each route's length and estimated capacitance, and
# draws the floorplan into PNG.

import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.patches import Rectangle

GAP = 2.0              # between blocks: room for the met1 and met3 jogs and their spacing
C_ROUTE = 0.12         # fF per um of a 0.32 um met2 or met3 route over the substrate, with its neighbours
LINES = [f"{name}{bit}" for bit in range(5, -1, -1) for name in ("PGI", "NGI")]


def top(path):
    cell = gdstk.read_gds(path).top_level()[0]
    labels = {label.text: tuple(label.origin) for label in cell.labels}
    return cell, cell.bounding_box(), labels


def trunk_spans(array):
    """x extent of each bit line's met2 trunk below the array, from the polygon under its label."""
    cell, _, labels = array
    spans = {}
    polygons = [p for p in cell.get_polygons(layer=69, datatype=20)]
    for line in LINES:
        x, y = labels[line]
        under = [p.bounding_box() for p in polygons if p.contain((x, y))]
        if not under:
            raise SystemExit(f"core: no met2 trunk under the array's label {line}")
        (x0, _), (x1, _) = max(under, key=lambda box: box[1][0] - box[0][0])
        spans[line] = (x0, x1, y)
    return spans


def place():
    build, png = sys.argv[1], sys.argv[2]
    array = top(f"{build}/array.gds")
    drivers = top(f"{build}/drivers.gds")
    phasegen = top(f"{build}/phasegen.gds")
    spans = trunk_spans(array)
    (ax0, ay0), (ax1, ay1) = array[1]
    (dx0, dy0), (dx1, dy1) = drivers[1]
    (px0, py0), (px1, py1) = phasegen[1]

    # drivers under the array's bus edge, outputs up; shifted in x so that the longest
    # route from an output to its trunk is as short as it can be
    dy = ay0 - GAP - dy1

    def routes(dx):
        out = {}
        for line in LINES:
            x, y = drivers[2][line]
            x0, x1, yt = spans[line]
            jog = max(0.0, x0 - (x + dx), (x + dx) - x1)
            out[line] = jog + (yt - (y + dy))
        return out
    shifts = [ax0 - dx0 + 0.5 * k for k in range(int((ax1 - ax0 - (dx1 - dx0)) / 0.5) + 1)]
    dx = min(shifts, key=lambda s: (max(routes(s).values()), sum(routes(s).values())))
    lengths = routes(dx)

    # phase generator to the drivers' left, its UP level with the drivers' UP line
    ox = dx + dx0 - GAP - px1
    oy = dy + drivers[2]["UP"][1] - phasegen[2]["UP"][1]
    phase = {}
    for net in ("UP", "DNB"):
        (xs, ys), (xd, yd) = phasegen[2][net], drivers[2][net]
        phase[net] = abs((xd + dx) - (xs + ox)) + abs((yd + dy) - (ys + oy))

    lib = gdstk.Library("danvera", unit=1e-6, precision=1e-9)
    for cell in (array[0], drivers[0], phasegen[0]):
        for dependency in [cell] + list(cell.dependencies(True)):
            if dependency.name not in {c.name for c in lib.cells}:
                lib.add(dependency)
    core = lib.new_cell("core")
    core.add(gdstk.Reference(array[0]), gdstk.Reference(drivers[0], (dx, dy)), gdstk.Reference(phasegen[0], (ox, oy)))
    (cx0, cy0), (cx1, cy1) = core.bounding_box()
    lib.write_gds(f"{build}/core.gds")

    print(f"core: {cx1 - cx0:.1f} x {cy1 - cy0:.1f} um, {(cx1 - cx0) * (cy1 - cy0):.0f} um^2 (bounding box)")
    print(f"drivers at ({dx:.2f}, {dy:.2f}), phase generator at ({ox:.2f}, {oy:.2f}), array at (0, 0)")
    print("route                      length   estimate")
    for line in LINES:
        print(f"{line:6s} drivers to trunk    {lengths[line]:6.1f} um  {lengths[line] * C_ROUTE:5.2f} fF")
    for net in ("UP", "DNB"):
        print(f"{net:6s} phasegen to drivers {phase[net]:6.1f} um  {phase[net] * C_ROUTE:5.2f} fF")

    # floorplan picture: block outlines and each route as its estimated path
    figure, axes = plt.subplots(figsize=(8, 6.5), dpi=100)
    blocks = (("array", array[1], (0, 0), "#e7c000"), ("drivers", drivers[1], (dx, dy), "#1f77b4"),
              ("phase generator", phasegen[1], (ox, oy), "#d62728"))
    for name, ((x0, y0), (x1, y1)), (sx, sy), colour in blocks:
        axes.add_patch(Rectangle((x0 + sx, y0 + sy), x1 - x0, y1 - y0, facecolor=colour, alpha=0.25, edgecolor=colour))
        axes.text(x0 + sx + (x1 - x0) / 2, y0 + sy + (y1 - y0) / 2, f"{name}\n{x1 - x0:.1f} x {y1 - y0:.1f} um",
                  ha="center", va="center", fontsize=8)
    for line in LINES:
        x, y = drivers[2][line]
        x0, x1, yt = spans[line]
        xr = min(max(x + dx, x0), x1)
        axes.plot([x + dx, x + dx, xr], [y + dy, yt, yt], color="#ff7f0e", linewidth=0.8)
        axes.plot([x0, x1], [yt, yt], color="#8c8c8c", linewidth=0.5)
    for net in ("UP", "DNB"):
        (xs, ys), (xd, yd) = phasegen[2][net], drivers[2][net]
        axes.plot([xs + ox, xs + ox + GAP / 2, xs + ox + GAP / 2, xd + dx], [ys + oy, ys + oy, yd + dy, yd + dy],
                  color="#2ca02c", linewidth=0.8)
    axes.set_xlim(cx0 - 2, cx1 + 2)
    axes.set_ylim(cy0 - 2, cy1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"core placement: {cx1 - cx0:.1f} um x {cy1 - cy0:.1f} um; bit lines orange, trunks grey, UP and DNB green",
                   fontsize=9)
    figure.tight_layout()
    figure.savefig(png, metadata={"Description": "Made by layout/core.py from the blocks' GDS"})
    print(f"wrote {png}")


if __name__ == "__main__":
    place()
