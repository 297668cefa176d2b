# Run after `signoff run signoff/integrator_core.toml`: python -m pytest -q tests/drawn_core.py
from pathlib import Path

import pytest

from layout import extracted, nets

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build/signoff/integrator_core/netlists/integrator_core.spice"
GDS = ROOT / "build/gds/integrator_core.gds"

HALVES_MATCH = 0.002
INT_INTO_HOLD_FF = 0.5  # 1.5 pF hold node, -70 dB of the INT swing
HOLD_SPREAD = 0.001  # of the mean, from the drawn wiring alone


@pytest.fixture(scope="module")
def netlist():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST.relative_to(ROOT)} is missing: run signoff run signoff/integrator_core.toml first")
    if GDS.is_file() and GDS.stat().st_mtime > NETLIST.stat().st_mtime:
        pytest.fail(f"{GDS.relative_to(ROOT)} is newer than its extraction: run the sign-off of the core again")
    return extracted.read(NETLIST)


@pytest.fixture(scope="module")
def units():
    if not GDS.is_file():
        pytest.fail(f"{GDS.relative_to(ROOT)} is missing: run make layout and the sign-off of the core first")
    found = nets.mim_units(nets.read(GDS))
    ci = [unit for unit in found if unit[2] > 40]
    hold = [unit for unit in found if unit[2] <= 40]
    assert len(ci) == 4, f"expected four Ci units, found {len(ci)}"
    assert len(hold) == 10, f"expected eight hold units and two dummies, found {len(hold)}"
    return ci, hold


def places(values, tolerance=0.01):
    values = sorted(values)
    return 1 + sum(b - a > tolerance for a, b in zip(values, values[1:]))


# CI HALVES

def test_ci_halves_are_cross_quad(units):
    ci, _ = units
    by_net = {}
    for x, y, width, length, net in ci:
        by_net.setdefault(net, []).append((x, y))
    assert sorted(len(places) for places in by_net.values()) == [2, 2], f"Ci units by net: {by_net}"
    assert "INT" in by_net
    assert places([x for x, *_ in ci]) == 2 and places([y for _, y, *_ in ci]) == 2, "Ci units are no 2 by 2 array"
    centroids = []
    for net, ((x0, y0), (x1, y1)) in by_net.items():
        assert abs(x0 - x1) > 40 and abs(y0 - y1) > 40, f"units of {net} are not diagonal"
        centroids.append(((x0 + x1) / 2, (y0 + y1) / 2))
    assert centroids[0] == pytest.approx(centroids[1], abs=0.01)


def test_ci_unit_sizes_follow_the_netlist(netlist, units):
    ci, _ = units
    drawn = {"INT": sorted(width for *_, width, _, net in ci if net == "INT"),
             "cibt": sorted(width for *_, width, _, net in ci if net != "INT")}
    for net, sizes in drawn.items():
        listed = sorted(round(width, 4) for top, _, width, _ in extracted.mim_units(netlist) if top == net)
        assert listed == pytest.approx(sizes, abs=1e-3), f"{net}: netlist {listed}, layout {sizes}"


def test_ci_halves_match(netlist):
    fast, added, coupling = extracted.halves(netlist)
    apart = (added - fast) / fast
    assert abs(apart) <= HALVES_MATCH, f"fast half {fast:.1f} fF, CIB side {added:.1f} fF ({apart:+.3%}), INT to CIBT {coupling:.2f} fF"


# HOLD ROW

def test_hold_row_has_its_dummies_at_the_ends(units):
    _, hold = units
    row = sorted(hold)
    assert [net for *_, net in row] == ["VSS"] + [f"CH{k}" for k in range(1, 9)] + ["VSS"]
    assert len({(round(width, 4), round(length, 4)) for _, _, width, length, _ in row}) == 1
    assert places([y for _, y, *_ in row]) == 1


def test_int_into_each_hold_node(netlist):
    for net, (_, coupling) in extracted.hold_nodes(netlist).items():
        assert coupling < INT_INTO_HOLD_FF, f"INT into {net}: {coupling:.3f} fF"


def test_hold_node_spread(netlist):
    totals = [total for total, _ in extracted.hold_nodes(netlist).values()]
    spread = (max(totals) - min(totals)) / (sum(totals) / len(totals))
    assert spread <= HOLD_SPREAD, f"hold nodes {min(totals):.2f} to {max(totals):.2f} fF ({spread:.3%})"
