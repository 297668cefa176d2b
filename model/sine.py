import re
import sys
from pathlib import Path

import numpy as np

from model.far_channel import FRAME_S, tone_amplitudes
from model.noise import read_table

TONE_HZ = 7.5e3
START_S = 51.25e-6
SETTLE_FRAMES = 3
FRAMES = 16
READ_AFTER_S = 1e-6
FRAME_THRESHOLD_V = 0.6


def read_waves(path):
    """Time, OUT4, FRAME and the channel 4 source from the deck's wrdata file (three real vectors)."""
    data = read_table(path, 6)
    if data.shape[0] < 2 or np.any(np.diff(data[:, 0]) <= 0):
        raise RuntimeError(f"{path} is not a rising time record")
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5]


def frame_starts(time, frame, threshold=FRAME_THRESHOLD_V):
    """Times where FRAME rises through the threshold, interpolated between time points."""
    rising = np.flatnonzero((frame[:-1] < threshold) & (frame[1:] >= threshold))
    share = (threshold - frame[rising]) / (frame[rising + 1] - frame[rising])
    return time[rising] + share * (time[rising + 1] - time[rising])


def read_times(starts, start=START_S, settle=SETTLE_FRAMES, frames=FRAMES, after=READ_AFTER_S):
    """One read per frame, a fixed time after each frame start, from the settle-th frame after the sine
    starts on."""
    kept = starts[starts >= start + settle * FRAME_S - after]
    if len(kept) < frames:
        raise RuntimeError(f"the record holds {len(kept)} frames after the sine settles, not {frames}")
    return kept[:frames] + after


def gain(time, output, source, reads, tone=TONE_HZ):
    """Output tone amplitude over source tone amplitude at the reads, each fitted beside a drift."""
    if reads[-1] > time[-1]:
        raise RuntimeError("the record ends before the last read")
    source_amplitude = tone_amplitudes(reads, np.interp(reads, time, source), [tone])[0]
    if source_amplitude <= 0:
        raise RuntimeError("the source carries no tone at the reads")
    return tone_amplitudes(reads, np.interp(reads, time, output), [tone])[0] / source_amplitude, source_amplitude


def cpu_seconds(log):
    """The CPU time that the deck printed as its last cpu_s."""
    log = Path(log)
    found = re.findall(r"^cpu_s\s*=\s*(\S+)", log.read_text() if log.exists() else "", re.MULTILINE)
    if not found:
        raise RuntimeError(f"{log} printed no cpu_s")
    return float(found[-1])


def main(folder, run):
    folder = Path(folder)
    try:
        time, output, frame, source = read_waves(folder / "sine_waves.dat")
        reads = read_times(frame_starts(time, frame))
        ratio, amplitude = gain(time, output, source, reads)
        cpu = cpu_seconds(folder / "sine.log")
    except RuntimeError as error:
        sys.exit(f"sine: {error}")
    print(f"tone_hz = {TONE_HZ:g}")
    print(f"source_mv = {amplitude * 1e3:.4g}")
    print(f"frames = {len(reads)}")
    print(f"sine_db = {20 * np.log10(ratio):.4g}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"run = {run}")


if __name__ == "__main__":
    main(*sys.argv[1:3])
