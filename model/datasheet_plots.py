import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from sim.characteristics import row_values  # noqa: E402

CORNERS = ("ss_hot", "ss_cold", "tt", "ff_hot", "ff_cold")
GAIN_LIMITS_DB = (17, 22)


def corner_values(values_path, row):
    """A row's value at each plain corner of a sign-off run's values.csv."""
    found = {where: value for where, value in row_values(values_path).get(row, []) if where in CORNERS}
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise RuntimeError(f"{values_path} has no {row} at {', '.join(missing)}")
    return [found[corner] for corner in CORNERS]


def printed(log_path, name):
    """One figure that a run printed as 'name = value'."""
    log_path = Path(log_path)
    if not log_path.exists():
        raise RuntimeError(f"{log_path} is missing")
    values = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", log_path.read_text(), re.MULTILINE)
    if not values:
        raise RuntimeError(f"{log_path} printed no {name}")
    return float(values[-1])


def model_figure(spec, corner, name):
    path = Path(spec) / "model" / corner / "model_parameters.json"
    if not path.exists():
        raise RuntimeError(f"{path} is missing")
    return float(json.loads(path.read_text())["figures"][name])


def gain_plot(spec, picture):
    spec = Path(spec)
    row = corner_values(spec / "values.csv", "gain_record")
    rise = [printed(spec / "gain" / corner / "run.log", "record_rise_db") for corner in CORNERS]
    fall = [printed(spec / "gain" / corner / "run.log", "record_fall_db") for corner in CORNERS]
    fast = [printed(spec / "gain" / corner / "run.log", "fast_db") for corner in CORNERS]
    model_record = [model_figure(spec, corner, "record_gain_db") for corner in CORNERS]
    model_fast = [model_figure(spec, corner, "fast_gain_db") for corner in CORNERS]

    figure, axis = plt.subplots(figsize=(6.4, 3.4))
    places = range(len(CORNERS))
    axis.plot(places, rise, "^-", label="record, +5 mV step, transistors")
    axis.plot(places, fall, "v-", label="record, -5 mV step, transistors")
    axis.plot(places, row, "o", markerfacecolor="none", markersize=10, color="k", label="row figure, sign nearer a bound")
    axis.plot(places, fast, "s-", label="fast, sign nearer a bound, transistors")
    axis.plot(places, model_record, "x--", label="record, model")
    axis.plot(places, model_fast, "+--", label="fast, model")
    for bound in GAIN_LIMITS_DB:
        axis.axhline(bound, color="0.6", linewidth=0.8, linestyle=":")
    axis.set_xticks(list(places), CORNERS)
    axis.set_ylabel("gain at OUT (dB)")
    axis.set_title("Gain over corners (schematic with extracted core, and the model)", fontsize=9)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(picture, dpi=90)


if __name__ == "__main__":
    try:
        gain_plot(*sys.argv[1:3])
    except (RuntimeError, KeyError, ValueError) as error:
        sys.exit(f"datasheet plots: {error}")
