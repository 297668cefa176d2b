import pytest

from sim import results_table

GAIN = {"name": "gain_record", "min": 17, "max": 22, "unit": "dB", "figure": "gain.record_db"}
CROSSTALK = {"name": "crosstalk", "max": -60, "unit": "dB", "figure": "crosstalk.worst_db"}


@pytest.mark.parametrize("values", [
    [("tt", 19.5, "schematic"), ("ss_hot", 17.4, "schematic"), ("ff_cold", 21.0, "schematic")],
    [("ff_cold", 21.0, "schematic"), ("ss_hot", 17.4, "schematic"), ("tt", 19.5, "schematic")],
])
def test_worst_takes_least_margin_in_either_order(values):
    assert results_table.worst(GAIN, values)[0] == "ss_hot"


@pytest.mark.parametrize("values", [
    [("tt", -70.0, "schematic"), ("ff_hot", -58.0, "schematic")],
    [("ff_hot", -58.0, "schematic"), ("tt", -70.0, "schematic")],
])
def test_worst_against_a_max_is_the_highest(values):
    assert results_table.worst(CROSSTALK, values) == ("ff_hot", -58.0, "schematic")


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        results_table.table(tmp_path / "none.csv", "run")


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ngain_record,tt,abc,dB,schematic\n")
    with pytest.raises(ValueError):
        results_table.table(path, "run")


def test_equal_values_name_every_run(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nfunction,tt,8.0,channels,schematic\nfunction,ss_hot,8.0,channels,schematic\n")
    assert "| function | at least 8 channels | 8 | all 2 runs | schematic | run |" in results_table.table(path, "run")
