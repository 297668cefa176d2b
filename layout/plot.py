import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# drawing order, bottom first: layer, datatype, colour, name
LAYERS = [
    ((31, 0), "#c8e6c9", "NWell"),
    ((1, 0), "#2e7d32", "Activ"),
    ((5, 0), "#d32f2f", "GatPoly"),
    ((8, 0), "#1565c0", "Metal1"),
    ((10, 0), "#8e24aa", "Metal2"),
    ((30, 0), "#00838f", "Metal3"),
    ((50, 0), "#6d4c41", "Metal4"),
    ((67, 0), "#9e9e9e", "Metal5"),
    ((36, 0), "#ffb300", "MIM"),
    ((126, 0), "#ef6c00", "TopMetal1"),
    ((134, 0), "#5d4037", "TopMetal2"),
]


def main():
    library = gdstk.read_gds(sys.argv[1])
    cell = library.top_level()[0]
    shapes = {}
    for polygon in cell.get_polygons():
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)

    figure, axes = plt.subplots(figsize=(8, 4.6), dpi=110)
    handles = []
    for key, colour, name in LAYERS:
        if key not in shapes:
            continue
        collection = PolyCollection(shapes[key], facecolors=colour, edgecolors="none", alpha=0.55)
        axes.add_collection(collection)
        handles.append(plt.Rectangle((0, 0), 1, 1, color=colour, alpha=0.55, label=name))
    for text in cell.labels:
        if text.text in ("INT", "VRST", "VDD", "VSS", "CH1", "CH8"):
            axes.annotate(text.text, text.origin, fontsize=6, color="black")

    axes.autoscale_view()
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("integrator_core")
    axes.legend(handles=handles, fontsize=6, loc="upper right", ncol=2)
    figure.tight_layout()
    figure.savefig(sys.argv[2])


if __name__ == "__main__":
    main()
