import json

import numpy as np
import pytest

from model import records

RATE = 40e3


def test_white_noise_record_keeps_its_density():
    generator = np.random.default_rng(1)
    grid = np.geomspace(1, RATE / 2, 50)
    psd = np.full_like(grid, 4e-16)
    samples = records.shaped_noise(grid, psd, RATE, 1.0, generator)
    expected = np.sqrt(4e-16 * (7500 - 300))
    assert records.band_rms(samples, RATE, 300, 7500) == pytest.approx(expected, rel=0.03)


def test_band_rms_of_a_tone_inside_and_outside_the_band():
    time = np.arange(40000) / RATE
    tone = 2e-6 * np.sqrt(2) * np.sin(2 * np.pi * 1000 * time)
    assert records.band_rms(tone, RATE, 300, 7500) == pytest.approx(2e-6, rel=1e-6)
    assert records.band_rms(tone, RATE, 1, 900) == pytest.approx(0, abs=1e-12)


def test_linearity_of_a_straight_chain_is_exact():
    parameters = {"pixel_polynomial": [0.0, -60e-6], "buffer_polynomial": [0.3, 1.0], "gate_share": 1.0,
                  "record_ci_f": 15e-12}
    _, outputs, gain_db, nonlinearity = records.linearity(parameters)
    assert gain_db == pytest.approx(20 * np.log10(60e-6 * 2.5e-6 / 15e-12))
    assert nonlinearity == pytest.approx(0, abs=1e-9)
    assert outputs[-1] > outputs[0]


def test_linearity_of_a_square_law_bows_by_a_known_share():
    # y = x + c x^2 over +-a: the least-squares line sits c a^2 / 3 above the vertex, so the ends are
    # 2 c a^2 / 3 off it, over a span of 2 a
    parameters = {"pixel_polynomial": [0.0, -1.0, 2.0], "buffer_polynomial": [0.0, 1.0], "gate_share": 1.0,
                  "record_ci_f": 2.5e-6}
    _, _, _, nonlinearity = records.linearity(parameters, full_scale=0.02, points=2001)
    assert nonlinearity == pytest.approx(2 * 2.0 * 0.01 ** 2 / 3 / 0.02, rel=0.01)


def test_missing_or_garbled_parameters_fail(tmp_path):
    with pytest.raises(RuntimeError, match="missing"):
        records.load(tmp_path / "model_parameters.json")
    path = tmp_path / "garbled.json"
    path.write_text("{not json")
    with pytest.raises(RuntimeError):
        records.load(path)
    path.write_text(json.dumps({"parameters": {}}))
    with pytest.raises(RuntimeError, match="lacks"):
        records.load(path)


def test_records_table_goes_between_its_markers(tmp_path):
    page = tmp_path / "datasheet.md"
    page.write_text(f"a\n{records.BEGIN}\nold\n{records.END}\nb\n")
    records.write_table(page, "| new |")
    assert page.read_text() == f"a\n{records.BEGIN}\n| new |\n{records.END}\nb\n"
    page.write_text("none\n")
    with pytest.raises(RuntimeError):
        records.write_table(page, "| new |")
