import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

from layout import nets

# lower layers in grey, bottom first: layer, datatype, colour
BACKGROUND = [
    ((31, 0), "#e8f0e8"),
    ((1, 0), "#9ccc9c"),
    ((5, 0), "#e0a0a0"),
    ((8, 0), "#a8bcd8"),
    ((10, 0), "#c0b0d0"),
    ((67, 0), "#dddddd"),
]

# TopMetal1 by net
COLOURS = {"INT": "#c62828", "CIBT": "#1565c0", "VSS": "#616161"}
HOLD = plt.get_cmap("summer")


def source(gds):
    """The script revision that the GDS was built from, marked when the script has local changes."""
    script = "layout/integrator_core.py"
    try:
        commit = subprocess.run(["git", "log", "-1", "--format=%h", "--", script], capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", script], capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        sys.exit(f"cannot name the revision of {script}: {error}")
    revision = f"{commit}, with local changes" if changed else commit
    return f"{gds}, made by `make layout` from {script} at {revision}"


def main():
    gds, png = Path(sys.argv[1]), Path(sys.argv[2])
    layout = nets.read(gds)
    units = nets.mim_units(layout)
    halves = {net for x, y, side, _, net in units if side > 40 and net != "INT"}
    if len(halves) != 1:
        sys.exit(f"{gds}: expected one net for CIB's units, found {halves}")
    cib = halves.pop()

    figure, axes = plt.subplots(figsize=(8, 4.4), dpi=100)
    for key, colour in BACKGROUND:
        shapes = [polygon.points for polygon in layout.shapes.get(key, [])]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none"))

    # TopMetal2 carries CIBT over INT, so it is drawn over TopMetal1 in the same colours
    for metal in (5, 6):
        groups = {}
        for polygon, net in layout.regions_of(metal):
            name = "CIBT" if net == cib else net if isinstance(net, str) else "other"
            groups.setdefault(name, []).append(polygon.points)
        for name, shapes in groups.items():
            colour = HOLD((int(name[2:]) - 1) / 8) if name.startswith("CH") else COLOURS.get(name, "#ffb300")
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="black", linewidths=0.2 + 0.4 * (metal == 6), alpha=0.85))

    legend = [("INT", COLOURS["INT"]), ("CIBT", COLOURS["CIBT"]), ("hold nodes", HOLD(0.4)), ("VSS (dummies, shields)", COLOURS["VSS"])]
    handles = [plt.Rectangle((0, 0), 1, 1, facecolor=colour, label=name) for name, colour in legend]
    for x, y, side, _, net in units:
        if side > 40:
            text = "CIA" if net == "INT" else "CIB"
        else:
            text = net if net != "VSS" else "dummy"
        axes.annotate(text, (x, y), ha="center", va="center", fontsize=7 if side > 40 else 6, color="white" if side > 40 or net == "VSS" else "black")

    axes.autoscale_view()
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("integrator_core, TopMetal1 and TopMetal2 by net", fontsize=10)
    axes.legend(handles=handles, fontsize=7, loc="upper right")
    figure.text(0.01, 0.01, source(gds), fontsize=6, color="#444444")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(png)


if __name__ == "__main__":
    main()
