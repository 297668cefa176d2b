import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

COLUMNS = ["out1", "out4", "out5", "out_int", "frame", "strobe", "mode"]


def read_waves(path):
    """wrdata output: a time column before each vector."""
    path = Path(path)
    if not path.exists():
        raise RuntimeError(f"{path} is missing: the column run wrote no waveforms")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(COLUMNS):
        raise RuntimeError(f"{path} has {data.shape[1]} columns, not {2 * len(COLUMNS)}")
    return data[:, 0], {name: data[:, 2 * k + 1] for k, name in enumerate(COLUMNS)}


def main(folder, picture):
    time, waves = read_waves(Path(folder) / "column_waves.dat")
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(8, 5), height_ratios=[3, 1])
    for name in ("out1", "out4", "out5"):
        top.plot(time * 1e6, waves[name], label=name.upper())
    top.plot(time * 1e6, waves["out_int"], color="0.75", linewidth=0.5, label="OUT_INT")
    top.set_ylabel("V")
    top.legend(loc="upper right", fontsize=8)
    top.set_title("Column at typical, schematic (make sim)")
    bottom.plot(time * 1e6, waves["frame"], label="FRAME")
    bottom.plot(time * 1e6, waves["mode"], label="MODE")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(picture, dpi=90)


if __name__ == "__main__":
    main(*sys.argv[1:3])
