import os
import sys
from pathlib import Path

import numpy as np

from model.noise import read_table
from model.timing import CHANNELS, HALF_PERIOD_S

SLOT_S = 20 * HALF_PERIOD_S
FRAME_S = CHANNELS * SLOT_S
READ_BEFORE_END_S = 5e-9


def read_waves(path):
    """Time, INT and VRST from the deck's wrdata file (four real vectors)."""
    data = read_table(path, 8)
    if data.shape[0] < 2:
        raise RuntimeError(f"{path} holds fewer than two time points")
    return data[:, 0], data[:, 1], data[:, 3]


def tone_amplitude(times, values, frequency):
    """Amplitude of one tone in a sampled sequence, fitted beside a quadratic drift."""
    centred = times - times.mean()
    basis = np.column_stack([np.sin(2 * np.pi * frequency * times), np.cos(2 * np.pi * frequency * times),
                             np.ones_like(times), centred, centred ** 2])
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return float(np.hypot(coefficients[0], coefficients[1]))


def slot_amplitudes(time, integrator, frequency, start):
    """Tone amplitude of each slot's integrated value, read just before its window ends."""
    amplitudes = []
    for slot in range(CHANNELS):
        offset = (slot + 1) * SLOT_S - READ_BEFORE_END_S
        reads = np.arange(start + offset, time[-1], FRAME_S)
        if len(reads) < 8:
            raise RuntimeError(f"only {len(reads)} frames after {start * 1e6:.1f} us, too few for a tone fit")
        amplitudes.append(tone_amplitude(reads, np.interp(reads, time, integrator), frequency))
    return amplitudes


def coupling_db(amplitudes):
    """Each later slot against slot 1, in dB."""
    if amplitudes[0] <= 0:
        raise RuntimeError("slot 1 carries no tone, so nothing can be referred to it")
    return [20 * np.log10(max(value, 1e-30) / amplitudes[0]) for value in amplitudes[1:]]


def worst_db(levels):
    """The strongest coupling of the later slots."""
    if len(levels) != CHANNELS - 1:
        raise RuntimeError(f"{len(levels)} slot levels, not {CHANNELS - 1}")
    return max(levels)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    frequency = float(sys.argv[1])
    start = float(sys.argv[2])
    time, integrator, vrst = read_waves(folder / "far_channel.dat")
    levels = coupling_db(slot_amplitudes(time, integrator - vrst, frequency, start))
    for slot, level in enumerate(levels, start=2):
        print(f"slot{slot}_db = {level:.2f}")
    print(f"worst_db = {worst_db(levels):.2f}")


if __name__ == "__main__":
    main()
