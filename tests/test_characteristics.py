import pytest

from sim import characteristics


def test_spread_over_corners_takes_typical_from_tt():
    values = [("ss_hot", 17.5), ("tt", 19.4), ("ff_cold", 21.1), ("tt sample 1", 30.0)]
    assert characteristics.spread_text(values) == (17.5, 19.4, 21.1, "3 corners")
    assert characteristics.spread_text(list(reversed(values))) == (17.5, 19.4, 21.1, "3 corners")
    assert characteristics.spread_text([("tt", 129.0)]) == (129.0, 129.0, 129.0, "tt")
    assert characteristics.spread_text([("tt sample 2", 1.0)]) is None


def test_bias_power_adds_both_rails():
    data = {"parameters": {"power_w": {"bias_pixel_rail_w": 1.6e-5, "bias_base_rail_w": 2.2e-5}}}
    assert characteristics.lookup(data, ("parameters", "power_w", "bias")) == pytest.approx(3.8e-5)


def test_table_goes_between_the_markers_only(tmp_path):
    page = tmp_path / "datasheet.md"
    page.write_text(f"intro\n{characteristics.BEGIN}\nold\n{characteristics.END}\nafter\n")
    characteristics.write(page, "| new |")
    assert page.read_text() == f"intro\n{characteristics.BEGIN}\n| new |\n{characteristics.END}\nafter\n"
    page.write_text("no markers\n")
    with pytest.raises(RuntimeError):
        characteristics.write(page, "| new |")


def test_missing_run_fails(tmp_path):
    with pytest.raises(RuntimeError, match="missing"):
        characteristics.table(tmp_path, "run")
