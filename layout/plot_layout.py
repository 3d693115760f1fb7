# Layout plot of the charge-amplifier core

import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection
from matplotlib.patches import Patch

# drawing order, bottom first: (layer, datatype), name, colour, opacity
LAYERS = [
    ((31, 0), "NWell", "#c8e6c9", 0.6),
    ((1, 0), "Activ", "#2e7d32", 0.7),
    ((5, 0), "GatPoly", "#d32f2f", 0.7),
    ((128, 0), "PolyRes", "#ad1457", 0.6),
    ((8, 0), "Metal1", "#1565c0", 0.5),
    ((10, 0), "Metal2", "#8e24aa", 0.5),
    ((30, 0), "Metal3", "#00897b", 0.6),
    ((50, 0), "Metal4", "#f9a825", 0.7),
    ((67, 0), "Metal5", "#6d4c41", 0.35),
    ((36, 0), "MIM", "#ef6c00", 0.35),
    ((126, 0), "TopMetal1", "#546e7a", 0.45),
    ((134, 0), "TopMetal2", "#263238", 0.5),
]


def main(gds, png):
    library = gdstk.read_gds(gds)
    cell = next(c for c in library.top_level() if c.name == "seacap_ca")
    print(f"plot: reading {gds}", flush=True)
    figure, axes = plt.subplots(figsize=(7.5, 7.5), dpi=100)

    # filled layers
    for (layer, datatype), name, colour, alpha in LAYERS:
        polygons = cell.get_polygons(layer=layer, datatype=datatype)
        axes.add_collection(PolyCollection([p.points for p in polygons], facecolors=colour, edgecolors="none",
                                           alpha=alpha, rasterized=True))

    # port labels below or above the cell, whichever edge is nearer, spread apart and tied to their
    # pins by leaders
    (x0, y0), (x1, y1) = cell.bounding_box()
    spacing = (x1 - x0) / 40
    lower = [label for label in cell.labels if label.origin[1] - y0 < y1 - label.origin[1]]
    upper = [label for label in cell.labels if label not in lower]
    for group, text_y, va in ((lower, y0 - 8, "top"), (upper, y1 + 8, "bottom")):
        labels = sorted(group, key=lambda label: label.origin[0])
        placed = []
        for label in labels:
            placed.append(max(label.origin[0], placed[-1] + spacing) if placed else label.origin[0])
        shift = max(0.0, placed[-1] - x1) if placed else 0.0
        for label, x in zip(labels, placed):
            x_pin, y_pin = label.origin
            axes.plot([x - shift, x_pin], [text_y, y_pin], color="black", linewidth=0.4)
            axes.plot([x_pin], [y_pin], marker="s", markersize=2.5, color="black")
            axes.text(x - shift, text_y, label.text, ha="center", va=va, rotation=90, fontsize=6)

    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 22, y1 + 16)
    axes.set_aspect("equal")
    axes.set_xlabel("x (µm)")
    axes.set_ylabel("y (µm)")
    axes.set_title(f"seacap_ca, {x1 - x0:.1f} × {y1 - y0:.1f} µm")
    axes.legend(handles=[Patch(color=c, alpha=a, label=n) for _, n, c, a in LAYERS], loc="upper left",
                bbox_to_anchor=(1.01, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(png, dpi=100)
    print(f"plot: wrote {png}", flush=True)


if __name__ == "__main__":
    main(*sys.argv[1:3])
