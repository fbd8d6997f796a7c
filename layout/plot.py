# ============================================================================
# plot.py   PNG picture of a drawn cell, metals and capacitors
# ============================================================================

import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# drawn from the bottom up: layer, colour, opacity
LAYERS = [
    ((64, 20), "#f0e0a0", 0.5),   # nwell
    ((65, 20), "#40a040", 0.7),   # diffusion
    ((65, 44), "#208020", 0.7),   # tap
    ((66, 20), "#d03030", 0.7),   # poly
    ((67, 20), "#b080d0", 0.4),   # li1
    ((68, 20), "#3060d0", 0.4),   # met1
    ((69, 20), "#d060d0", 0.4),   # met2
    ((70, 20), "#30a0a0", 0.35),  # met3
    ((89, 44), "#e08020", 0.5),   # capm
    ((71, 20), "#806020", 0.3),   # met4
]


def plot(gds, png):
    library = gdstk.read_gds(gds)
    top = library.top_level()[0]
    (x0, y0), (x1, y1) = top.bounding_box()
    width = 7.0
    figure = plt.figure(figsize=(width, width * (y1 - y0) / (x1 - x0)), dpi=110)
    axes = figure.add_axes((0, 0, 1, 1))
    for (layer, datatype), colour, alpha in LAYERS:
        polygons = top.get_polygons(layer=layer, datatype=datatype)
        if polygons:
            axes.add_collection(PolyCollection([p.points for p in polygons], facecolors=colour,
                                               edgecolors="none", alpha=alpha))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.axis("off")
    figure.savefig(png, facecolor="white",
                   metadata={"Description": f"made by layout/plot.py from {gds}"})


if __name__ == "__main__":
    plot(sys.argv[1], sys.argv[2])
