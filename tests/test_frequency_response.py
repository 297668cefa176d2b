import json

import numpy as np
import pytest

from model import column, frequency_response

PARAMETERS = {"gate_share": 0.96, "gm_s": 60e-6, "buffer_gain": 0.97, "highpass_hz": 0.24, "record_ci_f": 15.3e-12,
              "fast_ci_f": 7.7e-12, "record_memory": 0.09, "fast_memory": 0.165}


def write_parameters(path, corner="tt", parameters=PARAMETERS):
    data = {"corner": corner, "parameters": parameters, "figures": {}, "spectra": {}, "transistor_gain_db": 18.6}
    path.write_text(json.dumps(data))
    return path


def test_curves_run_from_1_hz_to_10_khz_in_both_modes():
    grid, gains = frequency_response.curves(PARAMETERS)
    assert grid[0] == pytest.approx(1.0) and grid[-1] == pytest.approx(10e3)
    assert set(gains) == {"record", "fast"}
    assert gains["record"] == pytest.approx(column.frequency_response_db(grid, PARAMETERS, "record"))
    assert gains["record"][0] < gains["record"][200] - 0.1


def test_curves_need_every_parameter():
    parameters = dict(PARAMETERS)
    del parameters["highpass_hz"]
    with pytest.raises(RuntimeError, match="highpass_hz"):
        frequency_response.curves(parameters)


def test_transistor_point_reads_the_sine_result(tmp_path):
    result = tmp_path / "sine.txt"
    result.write_text("tone_hz = 7500\nsource_mv = 5\nframes = 16\nsine_db = 18.67\ncpu_s = 900.0\n"
                      "run = make sine at abc1234, tt\n")
    assert frequency_response.transistor_point(result) == (7500.0, 18.67, "make sine at abc1234, tt")
    result.write_text("tone_hz = 7500\n")
    with pytest.raises(RuntimeError):
        frequency_response.transistor_point(result)


def test_plot_is_written_from_tt_parameters(tmp_path, capsys):
    source = write_parameters(tmp_path / "model_parameters.json")
    picture = tmp_path / "response.png"
    frequency_response.main(source, "signoff run at abc1234", picture, tmp_path / "none.txt")
    assert picture.stat().st_size > 1000
    printed = capsys.readouterr().out
    assert "no transistor point" in printed
    level = float(column.frequency_response_db(7.5e3, PARAMETERS))
    assert f"record_7500_hz_db = {level:.4g}" in printed


def test_parameters_of_another_corner_fail(tmp_path):
    source = write_parameters(tmp_path / "model_parameters.json", corner="ss_hot")
    with pytest.raises(SystemExit):
        frequency_response.main(source, "signoff run at abc1234", tmp_path / "response.png")
    with pytest.raises(SystemExit):
        frequency_response.main(tmp_path / "none.json", "signoff run at abc1234", tmp_path / "response.png")
