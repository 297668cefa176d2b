import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from model import column  # noqa: E402
from model.records import load  # noqa: E402
from model.timing import MODES  # noqa: E402

LOW_HZ = 1.0
HIGH_HZ = 10e3
POINTS = 400
NEEDED = ("gate_share", "gm_s", "buffer_gain", "highpass_hz", *(f"{mode}_{name}" for mode in MODES
                                                                 for name in ("ci_f", "memory")))


def curves(parameters, points=POINTS):
    """Gain (dB) of each mode on a log grid from LOW_HZ to HIGH_HZ."""
    missing = [name for name in NEEDED if name not in parameters]
    if missing:
        raise RuntimeError(f"the model parameters lack {', '.join(missing)}: run the model bench again")
    grid = np.geomspace(LOW_HZ, HIGH_HZ, points)
    return grid, {mode: column.frequency_response_db(grid, parameters, mode) for mode in MODES}


def transistor_point(path):
    """Tone, gain and run name of the sine deck's result file."""
    text = Path(path).read_text()
    found = dict(re.findall(r"^(\w+)\s*=\s*(.+?)\s*$", text, re.MULTILINE))
    try:
        return float(found["tone_hz"]), float(found["sine_db"]), found["run"]
    except (KeyError, ValueError):
        raise RuntimeError(f"{path} holds no tone_hz, sine_db and run") from None


def plot(grid, gains, label, picture, point=None):
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for mode, gain in gains.items():
        axis.semilogx(grid, gain, label=f"{mode} mode, model")
    if point:
        tone, level, run = point
        axis.semilogx([tone], [level], "ko", label=f"record mode, schematic ({run}): {level:.2f} dB")
    axis.set_xlabel("input frequency (Hz)")
    axis.set_ylabel("gain at OUT (dB)")
    axis.set_ylim(min(min(gain) for gain in gains.values()) - 1, max(max(gain) for gain in gains.values()) + 0.5)
    axis.grid(True, which="both", color="0.9", linewidth=0.5)
    axis.set_title(f"Frequency response at tt, model from {label}", fontsize=9)
    axis.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(picture, dpi=90)


def main(parameters_path, label, picture, sine_result=None):
    try:
        data = load(parameters_path)
        if data.get("corner") != "tt":
            raise RuntimeError(f"{parameters_path} is from corner {data.get('corner')!r}, not tt")
        grid, gains = curves(data["parameters"])
        point = None
        if sine_result and Path(sine_result).exists():
            point = transistor_point(sine_result)
        else:
            print(f"note: no transistor point, {sine_result or 'no sine result'} is missing (make sine)")
    except (RuntimeError, KeyError, ValueError) as error:
        sys.exit(f"frequency response: {error}")
    plot(grid, gains, label, picture, point)
    for mode in gains:
        for frequency in (LOW_HZ, 1.25e3, 7.5e3, HIGH_HZ):
            level = float(column.frequency_response_db(frequency, data["parameters"], mode))
            print(f"{mode}_{frequency:g}_hz_db = {level:.4g}")


if __name__ == "__main__":
    main(*sys.argv[1:5])
