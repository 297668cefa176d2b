import numpy as np
import pytest

from model import far_channel

FREQUENCY = 250.0
START = 200e-6


def synthetic(levels, phase=0.3):
    """INT with slot k's tone at levels[k] relative to slot 1's 10 mV, and a slow drift."""
    time = np.arange(0, 4.2e-3, 5e-9)
    slot = np.floor((time % far_channel.FRAME_S) / far_channel.SLOT_S).astype(int)
    amplitude = 10e-3 * np.asarray([1.0] + [10 ** (level / 20) for level in levels])[slot]
    tone = amplitude * np.sin(2 * np.pi * FREQUENCY * time + phase)
    drift = 0.5 + 2e-3 * time / 4.2e-3 + 1e-3 * (time / 4.2e-3) ** 2
    return time, tone + drift


def test_each_slot_is_read_at_its_own_level():
    levels = [-90, -80, -75, -60, -85, -95, -70]
    time, integrator = synthetic(levels)
    found = far_channel.coupling_db(far_channel.slot_amplitudes(time, integrator, FREQUENCY, START))
    assert found == pytest.approx(levels, abs=0.1)


@pytest.mark.parametrize("levels", [[-60] + [-90] * 6, [-90] * 6 + [-60]])
def test_the_worst_slot_is_found_first_or_last(levels):
    time, integrator = synthetic(levels, phase=1.9)
    found = far_channel.coupling_db(far_channel.slot_amplitudes(time, integrator, FREQUENCY, START))
    assert far_channel.worst_db(found) == pytest.approx(-60, abs=0.1)


@pytest.mark.parametrize("levels", [[-61.5, -70, -75, -80, -85, -90, -95], [-95, -90, -85, -80, -75, -70, -61.5]])
def test_worst_is_the_strongest_coupling_in_both_orders(levels):
    assert far_channel.worst_db(levels) == -61.5


def test_worst_needs_every_later_slot():
    with pytest.raises(RuntimeError):
        far_channel.worst_db([-60, -70])


def test_a_short_record_fails():
    time, integrator = synthetic([-90] * 7)
    with pytest.raises(RuntimeError, match="too few"):
        far_channel.slot_amplitudes(time[:20000], integrator[:20000], FREQUENCY, START)


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(RuntimeError, match="missing"):
        far_channel.read_waves(tmp_path / "none.dat")
    bad = tmp_path / "bad.dat"
    bad.write_text("0 1 0 2\n1e-9 1 1e-9 2\n")
    with pytest.raises(RuntimeError, match="columns"):
        far_channel.read_waves(bad)
