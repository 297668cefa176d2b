import numpy as np
import pytest

from model import far_channel

FREQUENCIES = (500.0, 7.5e3)
START = 200e-6


def synthetic(first, second, phase=0.3, length=2.2e-3):
    """Eight holds against VSS: slot 1 carries the 500 Hz tone at 5 mV and slots 3, 5 and 7 the 7.5 kHz
    tone at 5 mV; each other slot carries them at the given levels (dB), over a slow drift."""
    time = np.arange(0, length, 20e-9)
    holds = []
    for slot in range(8):
        low = 1.0 if slot == 0 else 10 ** (first[slot] / 20)
        high = 1.0 if slot in (2, 4, 6) else 10 ** (second[slot] / 20)
        tone = 5e-3 * (low * np.sin(2 * np.pi * FREQUENCIES[0] * time + phase)
                       + high * np.sin(2 * np.pi * FREQUENCIES[1] * time + 2 * phase))
        drift = 0.4 + 2e-3 * time / length + 1e-3 * (time / length) ** 2
        holds.append(tone + drift + 1e-3 * slot)
    return time, np.asarray(holds)


def levels(first, second, phase=0.3):
    time, holds = synthetic(first, second, phase)
    amplitudes = far_channel.slot_amplitudes(time, holds, FREQUENCIES, START)
    return (far_channel.coupling_db(amplitudes[:, 0], far_channel.TONE_SLOTS[0]),
            far_channel.coupling_db(amplitudes[:, 1], far_channel.TONE_SLOTS[1]))


def test_each_slot_is_read_at_its_own_level_for_both_tones():
    first = [0, -90, -80, -75, -60, -85, -95, -70]
    second = [-66, -72, 0, -64, 0, -83, 0, -77]
    low, high = levels(first, second)
    assert [low[slot] for slot in range(2, 9)] == pytest.approx(first[1:], abs=0.1)
    assert sorted(high) == [1, 2, 4, 6, 8]
    assert [high[slot] for slot in (1, 2, 4, 6, 8)] == pytest.approx([-66, -72, -64, -83, -77], abs=0.1)


@pytest.mark.parametrize("order", [0, 1])
def test_the_worst_slot_is_found_first_or_last(order):
    first = [0] + ([-60] + [-90] * 6 if order == 0 else [-90] * 6 + [-60])
    second = [-62, -92, 0, -92, 0, -92, 0, -92] if order == 0 else [-92, -92, 0, -92, 0, -92, 0, -62]
    low, high = levels(first, second, phase=1.9)
    assert far_channel.worst_db(low, 7) == pytest.approx(-60, abs=0.1)
    assert far_channel.worst_db(high, 5) == pytest.approx(-62, abs=0.1)
    assert (2 if order == 0 else 8) == max(low, key=low.get)
    assert (1 if order == 0 else 8) == max(high, key=high.get)


@pytest.mark.parametrize("values", [[-61.5, -70, -75, -80, -85, -90, -95], [-95, -90, -85, -80, -75, -70, -61.5]])
def test_worst_is_the_strongest_coupling_in_both_orders(values):
    assert far_channel.worst_db(dict(enumerate(values, start=2)), 7) == -61.5


def test_worst_needs_every_undriven_slot():
    with pytest.raises(RuntimeError):
        far_channel.worst_db({2: -60, 3: -70}, 7)


def test_a_short_record_fails():
    time, holds = synthetic([0] + [-90] * 7, [-90] * 8, length=0.3e-3)
    with pytest.raises(RuntimeError, match="too few"):
        far_channel.slot_amplitudes(time, holds, FREQUENCIES, START)


def test_a_silent_source_fails():
    with pytest.raises(RuntimeError, match="no tone"):
        far_channel.coupling_db(np.zeros(8), (0,))


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(RuntimeError, match="missing"):
        far_channel.read_waves(tmp_path / "none.dat")
    bad = tmp_path / "bad.dat"
    bad.write_text("0 1 0 2\n1e-9 1 1e-9 2\n")
    with pytest.raises(RuntimeError, match="columns"):
        far_channel.read_waves(bad)
