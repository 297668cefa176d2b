import numpy as np
import pytest

from model import noise, spice


def test_spectrum_squares_the_density(tmp_path):
    table = tmp_path / "spectrum.dat"
    table.write_text("1 2e-8 1 3e-8\n10 1e-8 10 4e-8\n")
    frequency, psd = noise.spectrum(table, 1, 2)
    assert list(frequency) == [1, 10]
    assert psd == pytest.approx([4e-16, 1e-16])
    frequency, psd = noise.spectrum(table, 2, 2)
    assert psd == pytest.approx([9e-16, 16e-16])


def test_missing_table_fails(tmp_path):
    with pytest.raises(RuntimeError, match="missing"):
        noise.spectrum(tmp_path / "none.dat")


@pytest.mark.parametrize("text", ["1 2 3\n", "1 abc\n", "", "1 nan\n"])
def test_garbled_table_fails(tmp_path, text):
    table = tmp_path / "bad.dat"
    table.write_text(text)
    with pytest.raises(RuntimeError):
        noise.spectrum(table)


def test_response_reads_real_and_imaginary(tmp_path):
    table = tmp_path / "ac.dat"
    table.write_text("1000 5.86 -0.057\n2000 4.0 0.5\n")
    frequency, values = noise.response(table)
    assert list(frequency) == [1000, 2000]
    assert values[0] == complex(5.86, -0.057)
    assert values[1] == complex(4.0, 0.5)


def test_interpolation_refuses_a_frequency_outside_the_sweep():
    grid = np.geomspace(10, 1e6, 50)
    with pytest.raises(RuntimeError, match="cover"):
        noise.at_frequency(grid, np.ones(50, complex), [1.0])


def test_current_recovery_refuses_unequal_grids_and_zero_impedance():
    with pytest.raises(RuntimeError):
        noise.integrator_current(np.ones(3), np.ones(3), np.ones(2, complex))
    with pytest.raises(RuntimeError):
        noise.integrator_current(np.ones(2), np.ones(2), np.array([1 + 0j, 0j]))


def test_in_band_load_refuses_a_negative_conductance():
    grid = np.geomspace(10, 1e6, 50)
    with pytest.raises(RuntimeError):
        noise.in_band_load(np.ones(50, complex), np.full(50, -5.0 + 0.1j), grid)


# KNOWN ANSWERS
# A white current S into INT, either straight (after the wire pole) or through a single pole at
# POLE_HZ (before it), with the signal transconductance behind the same pole in both cases.
GRID = np.geomspace(0.1, 2e8, 4000)
LOAD_OHMS = 100e3
CI = 15e-12
GM = 60e-6
POLE_HZ = 300e3
WHITE = 1e-24


def synthetic_bench(filtered):
    omega = 2 * np.pi * GRID
    impedance = 1 / (1 / LOAD_OHMS + 1j * omega * CI)
    pole = 1 / (1 + 1j * GRID / POLE_HZ)
    current_psd = WHITE * (np.abs(pole) ** 2 if filtered else 1.0)
    return current_psd * np.abs(impedance) ** 2, GM * pole * impedance, impedance


def refolded_total(filtered, mode="record"):
    output_psd, signal, impedance = synthetic_bench(filtered)
    gm, capacitance = noise.in_band_load(signal, impedance, GRID)
    current = noise.integrator_current(GRID, output_psd, impedance)
    window = noise.MODES[mode]["integration_s"]
    rate = noise.MODES[mode]["rate_hz"]
    total = noise.folding.band_rms(GRID, current / gm ** 2, window, rate, 1.0, rate / 2 - 1) ** 2
    return total, gm, capacitance, window


def test_in_band_load_reads_gm_and_capacitance():
    _, gm, capacitance, _ = refolded_total(True)
    assert gm == pytest.approx(GM, rel=1e-4)
    assert capacitance == pytest.approx(CI, rel=1e-4)


def test_white_current_after_the_pole_folds_as_white():
    total, _, _, window = refolded_total(False)
    assert total == pytest.approx(WHITE / GM ** 2 / (2 * window), rel=0.01)


def test_white_current_behind_the_pole_folds_as_filtered():
    total, _, _, window = refolded_total(True)
    tau = 1 / (2 * np.pi * POLE_HZ)
    filtered_share = 1 - tau / window * (1 - np.exp(-window / tau))
    assert filtered_share == pytest.approx(0.79, abs=0.01)
    assert total == pytest.approx(WHITE / GM ** 2 / (2 * window) * filtered_share, rel=0.01)


def test_record_and_fast_gain_follow_window_over_capacitance():
    grid = np.geomspace(0.1, 2e8, 2000)
    flat = np.full_like(grid, 1e-18)
    record = noise.mode_figures("record", grid, flat * 1e-12, grid, flat, grid, flat, 60e-6, 15e-12, 300)
    fast = noise.mode_figures("fast", grid, flat * 1e-12, grid, flat, grid, flat, 60e-6, 15e-12, 300)
    assert record[3] == pytest.approx(10.0)
    assert fast[3] == pytest.approx(10.0)
    assert fast[2]["reset_ktc"] == pytest.approx(record[2]["reset_ktc"] * np.sqrt(2) * np.sqrt(0.5), rel=1e-6)


def test_current_refers_by_the_in_band_transconductance():
    grid = np.geomspace(0.1, 2e8, 2000)
    flat = np.full_like(grid, 1e-18)
    low = noise.mode_figures("record", grid, flat * 1e-12, grid, flat, grid, flat, 30e-6, 15e-12, 300)
    high = noise.mode_figures("record", grid, flat * 1e-12, grid, flat, grid, flat, 60e-6, 15e-12, 300)
    assert low[2]["pixel_wire_sink"] == pytest.approx(2 * high[2]["pixel_wire_sink"], rel=1e-9)


def test_corner_header_follows_the_deck_defaults():
    text = spice.deck_text("noise", "head.spice", "cells.spice", ".param vdd=1.2 vddp=1.8\nvdd vdd 0 {vdd}", "run")
    assert text.index(".param vdd=1.2") < text.index(".include head.spice") < text.index(".control")
    assert text.index(".include cells.spice") < text.index(".param vdd=1.2")


def test_input_spectrum_integrates_to_the_band_figure():
    grid = np.geomspace(0.1, 2e8, 2000)
    flat = np.full_like(grid, 1e-18)
    run = (grid, flat * 1e-12, grid, flat * 4, grid, flat, 60e-6, 15e-12)
    total = noise.mode_figures("record", *run, 300)[0]
    band = np.geomspace(*noise.AP_BAND, 4000)
    spectrum = noise.input_spectrum("record", band, *run, 300)
    assert np.sqrt(np.trapezoid(spectrum, band)) == pytest.approx(total, rel=1e-3)
    fast = noise.input_spectrum("fast", band, *run, 300)
    assert not np.allclose(fast, spectrum, rtol=1e-3, atol=0)
