import numpy as np
import pytest

from model import crosstalk


# RESET

def test_reset_residue_of_one_capacitor():
    # HALF nearly shorted leaves one 15 pF capacitor against 800 Ohm for 100 ns: exp(-100/12)
    level = crosstalk.reset_residue_db(800, 1e-3, 15e-12, 7.5e-12, 100e-9)
    assert level == pytest.approx(20 * np.log10(np.exp(-100e-9 / (800 * 15e-12))), abs=0.01)


def test_reset_time_constant_of_one_capacitor_and_of_two_halves():
    assert crosstalk.reset_time_constant(800, 1e-3, 15e-12, 7.5e-12) == pytest.approx(12e-9, rel=1e-4)
    # equal R and C: rates (3 -+ sqrt(5)) / 2 over RC
    slow = 500 * 5e-12 * 2 / (3 - np.sqrt(5))
    assert crosstalk.reset_time_constant(500, 500, 10e-12, 5e-12) == pytest.approx(slow, rel=1e-9)


def test_reset_residue_of_two_halves_matches_the_matrix_exponential():
    r, c, time = 500.0, 5e-12, 20e-9
    rate = np.array([[-2 / (r * c), 1 / (r * c)], [1 / (r * c), -1 / (r * c)]])
    values, vectors = np.linalg.eig(rate)
    state = (vectors @ np.diag(np.exp(values * time)) @ np.linalg.inv(vectors)) @ np.ones(2)
    expected = 20 * np.log10(state.mean())
    assert crosstalk.reset_residue_db(r, r, 2 * c, c, time) == pytest.approx(expected, abs=0.01)


def test_reset_residue_stays_finite_far_below_double_precision():
    level = crosstalk.reset_residue_db(200, 200, 15e-12, 7.5e-12, 300e-9)
    assert np.isfinite(level) and level < -300


def test_reset_residue_refuses_a_half_larger_than_ci():
    with pytest.raises(RuntimeError):
        crosstalk.reset_residue_db(800, 800, 7.5e-12, 8e-12, 300e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_switch_resistance_is_the_largest_slope_in_the_window(order):
    current = np.linspace(-300e-6, 300e-6, 121)[::order]
    voltage = 700 * current + 0.5e6 * current ** 2        # 700 Ohm at VRST, 400 to 1000 Ohm at the ends
    inside = np.abs(voltage) <= 0.15
    expected = (700 + 1e6 * current[inside]).max()
    assert crosstalk.incremental_resistance(current, voltage) == pytest.approx(expected, rel=0.02)


def test_switch_resistance_needs_the_whole_window():
    current = np.linspace(-100e-6, 100e-6, 41)
    with pytest.raises(RuntimeError, match="does not reach"):
        crosstalk.incremental_resistance(current, 700 * current)
    with pytest.raises(RuntimeError, match="fewer than three"):
        crosstalk.incremental_resistance([-1e-3, 0.0, 1e-3], [-0.2, 0.0, 0.3])


# WIRE

def test_group_delay_of_one_pole():
    frequency = np.geomspace(100, 1e9, 71)
    transfer = 0.98 / (1 + 2j * np.pi * frequency * 60e-9)
    assert crosstalk.group_delay(frequency, transfer) == pytest.approx(60e-9, rel=0.02)


def test_group_delay_sums_two_poles():
    frequency = np.geomspace(100, 1e9, 71)
    s = 2j * np.pi * frequency
    transfer = 1 / ((1 + s * 50e-9) * (1 + s * 10e-9))
    assert crosstalk.group_delay(frequency, transfer) == pytest.approx(60e-9, rel=0.02)


def test_group_delay_refuses_a_lead():
    frequency = np.geomspace(100, 1e9, 71)
    with pytest.raises(RuntimeError, match="not a lag"):
        crosstalk.group_delay(frequency, 1 + 2j * np.pi * frequency * 60e-9)


def test_wire_residue_of_a_known_time_constant():
    # 60 ns over 600 ns leaves exp(-10) of the step, and 60 ns of it against a 2.5 us window
    expected = 20 * np.log10(60e-9 / 2.5e-6 * np.exp(-10))
    assert crosstalk.wire_residue_db(60e-9, 600e-9, 2.5e-6) == pytest.approx(expected, abs=1e-6)


# RAIL AND TISSUE

@pytest.mark.parametrize("gain", [2 + 1j, -3 - 0.5j])
def test_rail_and_tissue_are_told_apart(gain):
    rail, tissue = 3e-4 * np.exp(0.4j), 2e-4
    own = -gain
    drive = rail * own - own * tissue
    found_rail, found_tissue, found_shared = crosstalk.rail_and_tissue([drive], [own], [tissue])
    assert found_rail[0] == pytest.approx(3e-4, rel=1e-9)
    assert found_tissue[0] == pytest.approx(2e-4, rel=1e-9)
    assert found_shared[0] == pytest.approx(abs(rail - tissue), rel=1e-9)


# SINK GATE

def test_sink_gate_residue_of_known_values():
    # 30 uS, a held ratio of 1e-3, 2.5 us window, 25 us frame and 15 pF: 30e-6 * 1e-3 * 6.25e-12 / 7.5e-16
    assert crosstalk.sink_gate_residue(1e-3, 30e-6, 15e-12, 2.5e-6, 25e-6) == pytest.approx(2.5e-4, rel=1e-9)


# VRST

def test_band_change_at_the_band_top_and_at_half_the_rate():
    assert crosstalk.band_change(7500, 40e3) == pytest.approx(2 * np.sin(np.pi * 0.1875))
    assert crosstalk.band_change(20e3, 40e3) == pytest.approx(2.0)


def test_vrst_residue_drops_the_common_part_and_keeps_the_sign():
    time = np.linspace(0, 3.8e-6, 38001)
    kick = crosstalk.VRST_KICK_S
    common = 0.55 + 1e-4 * time / 3.8e-6
    after = time >= kick
    shape = np.where(after, np.exp(-(time - kick) / 1e-6), 0.0)
    up = common + 5e-3 * shape
    down = common - 5e-3 * shape
    tail, peak = crosstalk.vrst_residue(time, up, down, kick, 0.05)
    assert tail == pytest.approx(0.1 * np.exp(-crosstalk.NEXT_SAMPLE_S / 1e-6), rel=1e-3)
    assert peak == pytest.approx(0.1, rel=1e-3)
    flipped, _ = crosstalk.vrst_residue(time, down, up, kick, 0.05)
    assert flipped == pytest.approx(-tail)


def test_vrst_residue_refuses_a_short_record():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(RuntimeError, match="span"):
        crosstalk.vrst_residue(time, time, time)


# TOTAL

def test_power_sum_of_two_equal_paths_adds_3_db():
    assert crosstalk.power_sum_db([-70, -70]) == pytest.approx(-66.99, abs=0.01)


@pytest.mark.parametrize("levels, neighbour", [((-60, -80), "previous"), ((-80, -60), "next")])
def test_worst_neighbour_in_both_orders(levels, neighbour):
    reach = {"one": ("previous",), "two": ("next",), "common": ("previous", "next")}
    worst, totals = crosstalk.worst_db({"one": levels[0], "two": levels[1], "common": -70}, reach)
    assert worst == pytest.approx(crosstalk.power_sum_db([-60, -70]))
    assert max(totals, key=totals.get) == neighbour


# SIMULATOR OUTPUT

def test_missing_tables_fail(tmp_path):
    with pytest.raises(RuntimeError, match="missing"):
        crosstalk.core_parameters(tmp_path)
    with pytest.raises(RuntimeError, match="missing"):
        crosstalk.path_parameters(tmp_path, 15e-12)


def test_garbled_tables_fail(tmp_path):
    (tmp_path / "reset_dc.dat").write_text("-1e-4 -0.07\n0 0\n1e-4 abc\n")
    with pytest.raises(RuntimeError):
        crosstalk.core_parameters(tmp_path)
    for name in ("drive", "own", "wire", "int", "sink"):
        (tmp_path / f"{name}.dat").write_text("100 1 0\n1000 1 0\n")
    with pytest.raises(RuntimeError, match="columns"):
        crosstalk.path_parameters(tmp_path, 15e-12)


def test_unequal_grids_fail(tmp_path):
    frequency = np.geomspace(100, 1e9, 71)
    def write(name, vectors, shift=1.0):
        columns = []
        for _ in range(vectors):
            columns += [frequency * shift, np.ones_like(frequency), np.zeros_like(frequency)]
        np.savetxt(tmp_path / f"{name}.dat", np.column_stack(columns))
    write("drive", 2)
    write("own", 1)
    write("wire", 1, 1.01)
    write("int", 3)
    write("sink", 2)
    with pytest.raises(RuntimeError, match="grid"):
        crosstalk.path_parameters(tmp_path, 15e-12)
