import numpy as np
import pytest

from model import noise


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


@pytest.mark.parametrize("gm, capacitance", [(60e-6, 15e-12), (30e-6, 7.5e-12)])
def test_integrator_load_recovers_gm_and_capacitance(gm, capacitance):
    omega = 2 * np.pi * 1e3
    volts = gm / (1 / 100e3 + 1j * omega * capacitance)
    found = noise.integrator_load(volts, 100e3, 1e3)
    assert found[0] == pytest.approx(gm, rel=1e-9)
    assert found[1] == pytest.approx(capacitance, rel=1e-9)


def test_integrator_load_refuses_a_negative_conductance():
    with pytest.raises(RuntimeError):
        noise.integrator_load(-5.0 + 0.1j, 100e3, 1e3)


def test_phasor_reads_real_and_imaginary(tmp_path):
    table = tmp_path / "load.dat"
    table.write_text("1000 5.86 -0.057\n")
    assert noise.phasor(table) == complex(5.86, -0.057)


def test_record_and_fast_gain_follow_window_over_capacitance():
    grid = np.geomspace(0.1, 2e8, 2000)
    flat = np.full_like(grid, 1e-18)
    record = noise.mode_figures("record", grid, flat, grid, flat, grid, flat, 60e-6, 15e-12, 300)
    fast = noise.mode_figures("fast", grid, flat, grid, flat, grid, flat, 60e-6, 15e-12, 300)
    assert record[3] == pytest.approx(10.0)
    assert fast[3] == pytest.approx(10.0)
    assert fast[2]["reset_ktc"] == pytest.approx(record[2]["reset_ktc"] * np.sqrt(2) * np.sqrt(0.5), rel=1e-6)


def test_corner_header_follows_the_deck_defaults():
    text = noise.deck_text("head.spice", "cells.spice", ".param vdd=1.2 vddp=1.8\nvdd vdd 0 {vdd}", "/run")
    assert text.index(".param vdd=1.2") < text.index(".include head.spice") < text.index(".control")
    assert text.index(".include cells.spice") < text.index(".param vdd=1.2")
