from pathlib import Path

import pytest

from flow.power import annotated_pins, power_groups
from flow.run import FlowError

CASES = Path(__file__).parent / "cases"


# REPORT_POWER TABLE

def test_routed_dual_edge_sequencer_gives_its_total_and_groups():
    groups, total = power_groups((CASES / "report_power_22uw.log").read_text())
    assert total == pytest.approx(22.15259e-6, rel=1e-6)
    assert groups["Sequential"] == pytest.approx(11.74721e-6, rel=1e-6)
    assert groups["Clock"] == pytest.approx(8.193870e-6, rel=1e-6)
    assert groups["Combinational"] == pytest.approx(2.211505e-6, rel=1e-6)
    assert groups["Macro"] == 0 and groups["Pad"] == 0


def test_missing_clock_group_fails():
    with pytest.raises(FlowError, match="missing"):
        power_groups((CASES / "report_power_no_clock.log").read_text())


def test_garbled_number_fails():
    with pytest.raises(FlowError, match="not understood"):
        power_groups((CASES / "report_power_garbled.log").read_text())


def test_missing_table_fails():
    text = (CASES / "report_power_22uw.log").read_text()
    with pytest.raises(FlowError):
        power_groups(text.split("Group")[0])
    with pytest.raises(FlowError):
        power_groups("")


def test_table_cut_after_the_groups_fails():
    text = (CASES / "report_power_22uw.log").read_text()
    with pytest.raises(FlowError):
        power_groups(text.split("Total")[0])


def test_table_in_other_units_fails():
    text = (CASES / "report_power_22uw.log").read_text().replace("Power (Watts)", "Power (mW)")
    with pytest.raises(FlowError, match="watts"):
        power_groups(text)


def test_group_printed_twice_fails():
    lines = (CASES / "report_power_22uw.log").read_text().splitlines()
    clock = next(line for line in lines if line.startswith("Clock"))
    text = "\n".join(lines).replace(clock, f"{clock}\n{clock}")
    with pytest.raises(FlowError, match="twice"):
        power_groups(text)


@pytest.mark.parametrize("old, new", [
    ("Clock                5.371014e-06", "Clock                1.074203e-05"),   # a part doubled
    ("Total                1.769570e-05", "Total                3.539140e-05"),   # the total doubled
    ("Sequential           1.149685e-05", "Sequential          -1.149685e-05"),   # a sign flipped
])
def test_row_or_total_that_does_not_add_up_fails(old, new):
    text = (CASES / "report_power_22uw.log").read_text()
    assert old in text
    with pytest.raises(FlowError):
        power_groups(text.replace(old, new))


def test_groups_that_do_not_add_up_to_the_total_fail():
    lines = (CASES / "report_power_22uw.log").read_text().splitlines()
    clock = next(line for line in lines if line.startswith("Clock"))
    doubled = "Clock " + " ".join(f"{2 * float(word):.6e}" for word in clock.split()[1:5]) + "  37.0%"
    with pytest.raises(FlowError, match="add up"):
        power_groups("\n".join(lines).replace(clock, doubled))


# ACTIVITY ANNOTATION

def test_every_pin_annotated_gives_the_count():
    assert annotated_pins((CASES / "report_power_22uw.log").read_text()) == 1189


@pytest.mark.parametrize("text", [
    "Annotated 1189 pin activities.\nvcd          1180\nunannotated     9\n",
    "Annotated 0 pin activities.\nvcd             0\nunannotated  1189\n",
    "Annotated 1189 pin activities.\n",
    "Warning: power.tcl line 9, clock clk vcd period 625.000 differs from SDC clock period 312.500\n"
    "vcd          1189\nunannotated     0\n",
])
def test_missing_or_partial_annotation_fails(text):
    with pytest.raises(FlowError):
        annotated_pins(text)
