from pathlib import Path

import gdstk
import pytest

from layout import extracted, nets

CASES = Path(__file__).parent / "cases"


def small():
    return extracted.read(CASES / "core_small.spice")


# NETLIST READER

def test_small_core_reads_ports_devices_and_wires():
    netlist = small()
    assert netlist.ports == ["INT", "VRST", "CH1", "CH2", "HALF", "VSS"]
    assert len(netlist.devices) == 5
    assert len(netlist.capacitors) == 6
    assert netlist.capacitors[3][3] == pytest.approx(0.2e-15)


def test_unit_sizes_are_read_by_name():
    units = extracted.mim_units(small())
    assert units[1] == ("cibt", "VRST", pytest.approx(10.0), pytest.approx(10.0))
    assert units[2][2:] == (pytest.approx(5.0), pytest.approx(5.0))


def test_mim_unit_of_ten_um():
    assert extracted.mim_ff(10.0, 10.0) == pytest.approx(151.6)


def test_halves_of_the_small_core():
    fast, added, coupling = extracted.halves(small())
    assert coupling == pytest.approx(0.5)
    assert fast == pytest.approx(151.6 + 2.0 + 0.2 + 0.3 + 0.5)
    assert added == pytest.approx(151.6 + 1.0 - 0.5)


def test_hold_nodes_of_the_small_core():
    nodes = extracted.hold_nodes(small(), count=2)
    assert nodes["CH1"] == (pytest.approx(38.5), pytest.approx(0.2))
    assert nodes["CH2"] == (pytest.approx(39.6), pytest.approx(0.3))


def test_missing_hold_node_fails():
    with pytest.raises(ValueError, match="CH3"):
        extracted.hold_nodes(small(), count=3)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="missing"):
        extracted.read(tmp_path / "integrator_core.spice")


@pytest.mark.parametrize("line", ["Cw9 INT VSS 1.2.3f", "Cw9 INT 1f", "Q1 INT VSS VRST npn", "X9 INT VSS cap_cmim w=ten"])
def test_garbled_line_fails(line):
    text = (CASES / "core_small.spice").read_text().replace(".ends core", line + "\n.ends core")
    with pytest.raises(ValueError):
        extracted.parse(text)


def test_netlist_without_ends_fails():
    text = (CASES / "core_small.spice").read_text().replace(".ends core", "")
    with pytest.raises(ValueError, match="no complete"):
        extracted.parse(text)


# LAYOUT NETS

def plate(cell, x, y, size):
    cell.add(gdstk.rectangle((x, y), (x + size, y + size), layer=36))
    cell.add(gdstk.rectangle((x - 0.5, y - 0.5), (x + size + 0.5, y + size + 0.5), layer=126))


def write(tmp_path, labels):
    library = gdstk.Library()
    cell = library.new_cell("pair")
    plate(cell, 0, 0, 10)
    plate(cell, 20, 0, 12)
    cell.add(gdstk.rectangle((40, 0), (45, 5), layer=36))
    # the second plate reaches a labelled Metal5 strip through one TopVia1
    cell.add(gdstk.rectangle((25, 20), (27, 30), layer=67))
    cell.add(gdstk.rectangle((25, 11), (27, 21), layer=126))
    cell.add(gdstk.rectangle((25.8, 20.2), (26.22, 20.62), layer=125))
    for text, layer, x, y in labels:
        cell.add(gdstk.Label(text, (x, y), layer=layer, texttype=25))
    path = tmp_path / "pair.gds"
    library.write_gds(path)
    return path


def test_units_take_the_net_of_their_plate(tmp_path):
    layout = nets.read(write(tmp_path, [("INT", 126, 5, 5), ("VSS", 67, 26, 29)]))
    units = sorted(nets.mim_units(layout))
    assert units[0] == (5.0, 5.0, 10.0, 10.0, "INT")
    assert units[1] == (26.0, 6.0, 12.0, 12.0, "VSS")
    assert units[2][4] is None


def test_two_labels_on_one_net_fail(tmp_path):
    with pytest.raises(ValueError, match="shorted"):
        nets.read(write(tmp_path, [("VSS", 126, 26, 6), ("CH1", 67, 26, 29)]))


def test_missing_layout_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="missing"):
        nets.read(tmp_path / "integrator_core.gds")
