import numpy as np
import pytest

from model import folding

WINDOW = 2.5e-6
RATE = 40e3
GRID = np.geomspace(0.1, 2e8, 6000)


def test_white_noise_total_is_half_over_window():
    white = np.full_like(GRID, 1e-16)
    total = folding.band_rms(GRID, white, WINDOW, RATE, 1.0, RATE / 2 - 1) ** 2
    assert total == pytest.approx(1e-16 / (2 * WINDOW), rel=0.01)


def test_white_noise_band_share():
    white = np.full_like(GRID, 4e-16)
    band = folding.band_rms(GRID, white, WINDOW, RATE, 300, 7500) ** 2
    assert band == pytest.approx(4e-16 / (2 * WINDOW) * 7200 / 20000, rel=0.01)


def test_halving_the_window_keeps_white_band_noise_at_doubled_rate():
    white = np.full_like(GRID, 1e-16)
    record = folding.band_rms(GRID, white, WINDOW, RATE, 300, 7500)
    fast = folding.band_rms(GRID, white, WINDOW / 2, 2 * RATE, 300, 7500)
    assert fast == pytest.approx(record, rel=0.02)


def test_flicker_noise_passes_below_the_sinc():
    flicker = 1e-12 / GRID
    band = folding.band_rms(GRID, flicker, WINDOW, RATE, 300, 7500) ** 2
    assert band == pytest.approx(1e-12 * np.log(7500 / 300), rel=0.02)


def test_tone_above_nyquist_aliases_into_band_with_sinc_weight():
    grid = np.union1d(GRID, np.linspace(40.9e3, 41.1e3, 2001))
    narrow = np.where(np.abs(grid - 41e3) < 50, 1e-10, 1e-30)
    band = folding.band_rms(grid, narrow, WINDOW, RATE, 300, 7500, points=20000, images=3) ** 2
    expected = 1e-10 * 100 * np.sinc(41e3 * WINDOW) ** 2
    assert band == pytest.approx(expected, rel=0.05)


def test_sampled_white_share():
    assert folding.sampled_white_rms(1.0, RATE, 300, 7500) == pytest.approx(np.sqrt(0.36))


def test_ktc_at_room_temperature():
    assert np.sqrt(folding.ktc(15e-12, 300)) == pytest.approx(16.6e-6, rel=0.01)


@pytest.mark.parametrize("frequency, spectrum", [
    ([1.0], [1.0]),
    ([1.0, 0.5, 2.0], [1.0, 1.0, 1.0]),
    ([1.0, 2.0], [1.0, np.nan]),
    ([1.0, 2.0], [1.0, -1.0]),
    ([1.0, 2.0, 3.0], [1.0, 1.0]),
])
def test_garbled_spectrum_fails(frequency, spectrum):
    with pytest.raises(ValueError):
        folding.band_rms(frequency, spectrum, WINDOW, RATE, 300, 7500)


def test_band_outside_nyquist_fails():
    with pytest.raises(ValueError):
        folding.band_rms(GRID, np.ones_like(GRID), WINDOW, RATE, 300, 30e3)
