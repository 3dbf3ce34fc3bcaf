#!/usr/bin/env python3
# Generates the layout pictures doc/NAME_layout.png from build/gds
import pathlib
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

ROOT = pathlib.Path(__file__).resolve().parent.parent

# layer, colour, opacity and name, drawn bottom up; upper metals as outlines
STYLE = [
    ((64, 20), "#c8d8c0", 0.6, "nwell"),
    ((75, 20), "#f4ecd0", 0.25, "hvi"),
    ((65, 20), "#38a040", 0.7, "diff"),
    ((65, 44), "#70c070", 0.7, "tap"),
    ((66, 20), "#d03030", 0.8, "poly"),
    ((86, 20), "#c080c0", 0.3, "rpm"),
    ((67, 20), "#a0a0f0", 0.35, "li"),
    ((68, 20), "#4060e0", 0.45, "met1"),
    ((69, 20), "#d020d0", 0.0, "met2"),
    ((70, 20), "#009090", 0.0, "met3"),
    ((89, 44), "#806000", 0.35, "capm"),
    ((71, 20), "#e08000", 0.0, "met4"),
]


def plot(name):
    library = gdstk.read_gds(ROOT / "build" / "gds" / f"{name}.gds")
    cell = library.top_level()[0]
    polygons = cell.get_polygons()
    (x0, y0), (x1, y1) = cell.bounding_box()
    scale = 9.0 / max(x1 - x0, y1 - y0)
    figure, axes = plt.subplots(figsize=((x1 - x0) * scale + 1.6, (y1 - y0) * scale + 0.4), dpi=100)

    # draw each layer as one collection
    for (layer, datatype), colour, alpha, title in STYLE:
        shapes = [p.points for p in polygons if p.layer == layer and p.datatype == datatype]
        if shapes:
            if alpha:
                style = {"facecolors": colour, "edgecolors": colour, "linewidths": 0.2, "alpha": alpha}
            else:
                style = {"facecolors": "none", "edgecolors": colour, "linewidths": 0.9}
            axes.add_collection(PolyCollection(shapes, label=title, **style))

    # label the ports
    for text in cell.labels:
        if text.texttype == 5:
            axes.annotate(text.text, text.origin, fontsize=6, ha="center", va="center",
                          bbox={"boxstyle": "round,pad=0.15", "fc": "white", "ec": "none", "alpha": 0.8})

    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(name)
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    path = ROOT / "doc" / f"{name}_layout.png"
    figure.savefig(path)
    plt.close(figure)
    print(f"plot: {path.relative_to(ROOT)}, {path.stat().st_size // 1024} kB")


if __name__ == "__main__":
    for block in sys.argv[1:] or ["bridge"]:
        plot(block)
