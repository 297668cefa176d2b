import os
import sys
from pathlib import Path

import numpy as np

from model.noise import read_table
from model.timing import CHANNELS, HALF_PERIOD_S

SLOT_S = 20 * HALF_PERIOD_S
FRAME_S = CHANNELS * SLOT_S
# Hold k samples INT in the first 310 ns of slot k + 1; it is read 50 ns after its switch opens.
READ_AFTER_SLOT_S = 360e-9
# Pixel 1 carries the first tone in slot 1 and pixel 3 the second in slots 3, 5 and 7.
TONE_SLOTS = ((0,), (2, 4, 6))


def read_waves(path):
    """Time and the eight hold voltages against VSS from the deck's wrdata file (eight real vectors)."""
    data = read_table(path, 2 * CHANNELS)
    if data.shape[0] < 2:
        raise RuntimeError(f"{path} holds fewer than two time points")
    return data[:, 0], data[:, 1::2].T


def tone_amplitudes(times, values, frequencies):
    """Amplitude of each tone in a sampled sequence, fitted together beside a quadratic drift."""
    centred = times - times.mean()
    columns = [np.ones_like(times), centred, centred ** 2]
    for frequency in frequencies:
        columns += [np.sin(2 * np.pi * frequency * times), np.cos(2 * np.pi * frequency * times)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    tones = coefficients[3:].reshape(-1, 2)
    return [float(np.hypot(sine, cosine)) for sine, cosine in tones]


def slot_amplitudes(time, holds, frequencies, start):
    """Tone amplitudes of each slot's held value, read after its own sample, one row a slot."""
    amplitudes = []
    for slot in range(CHANNELS):
        offset = (slot + 1) * SLOT_S + READ_AFTER_SLOT_S
        reads = np.arange(start + offset, time[-1], FRAME_S)
        if len(reads) < 8:
            raise RuntimeError(f"only {len(reads)} frames after {start * 1e6:.1f} us, too few for a tone fit")
        amplitudes.append(tone_amplitudes(reads, np.interp(reads, time, holds[slot]), frequencies))
    return np.asarray(amplitudes)


def coupling_db(amplitudes, sources):
    """Each slot that no source drives against the first source slot, in dB, keyed by slot number."""
    reference = amplitudes[sources[0]]
    if reference <= 0:
        raise RuntimeError(f"slot {sources[0] + 1} carries no tone, so nothing can be referred to it")
    return {slot + 1: 20 * np.log10(max(value, 1e-30) / reference)
            for slot, value in enumerate(amplitudes) if slot not in sources}


def worst_db(levels, count):
    """The strongest coupling of the slots that no source drives."""
    if len(levels) != count:
        raise RuntimeError(f"{len(levels)} slot levels, not {count}")
    return max(levels.values())


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    frequencies = [float(sys.argv[1]), float(sys.argv[2])]
    start = float(sys.argv[3])
    time, holds = read_waves(folder / "far_channel.dat")
    amplitudes = slot_amplitudes(time, holds, frequencies, start)

    levels = coupling_db(amplitudes[:, 0], TONE_SLOTS[0])
    for slot, level in levels.items():
        print(f"slot{slot}_db = {level:.2f}")
    print(f"worst_db = {worst_db(levels, CHANNELS - len(TONE_SLOTS[0])):.2f}")

    levels = coupling_db(amplitudes[:, 1], TONE_SLOTS[1])
    for slot, level in levels.items():
        print(f"tone_slot{slot}_db = {level:.2f}")
    print(f"tone_worst_db = {worst_db(levels, CHANNELS - len(TONE_SLOTS[1])):.2f}")


if __name__ == "__main__":
    main()
