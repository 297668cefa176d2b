import pytest

from model import datasheet_plots

HEADER = "row,where,value,unit,netlist\n"


def test_corner_values_follow_the_plot_order(tmp_path):
    table = tmp_path / "values.csv"
    rows = [f"gain_record,{corner},{value},dB,schematic" for corner, value in
            (("tt", 19.4), ("ss_cold", 19.2), ("ss_hot", 17.5), ("ff_cold", 21.1), ("ff_hot", 19.5))]
    table.write_text(HEADER + "\n".join(rows + ["gain_record,tt sample 1,19.3,dB,schematic"]) + "\n")
    assert datasheet_plots.corner_values(table, "gain_record") == [17.5, 19.2, 19.4, 19.5, 21.1]


def test_a_missing_corner_fails(tmp_path):
    table = tmp_path / "values.csv"
    table.write_text(HEADER + "gain_record,tt,19.4,dB,schematic\n")
    with pytest.raises(RuntimeError, match="ss_hot"):
        datasheet_plots.corner_values(table, "gain_record")
    with pytest.raises(RuntimeError, match="missing"):
        datasheet_plots.corner_values(tmp_path / "none.csv", "gain_record")


def test_printed_takes_the_named_figure(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("record_db = 1.944e+01\nfast_db = 1.962e+01\nfast_delta_db = 1.8e-01\n")
    assert datasheet_plots.printed(log, "fast_db") == pytest.approx(19.62)
    with pytest.raises(RuntimeError):
        datasheet_plots.printed(log, "slow_db")
