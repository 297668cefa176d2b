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
    # 1e-6 kept per cycle at 40 kS/s under a 100 Hz tone: SG holds 1e-6 * 40e3 / (2 pi 100) per volt
    held = 1e-6 * 40e3 / (2 * np.pi * 100)
    expected = 30e-6 * held * 2.5e-6 / 15e-12
    found = crosstalk.sink_gate_residue(-1e-6, 30e-6, 15e-12, [100.0, 1000.0], 40e3, 2.5e-6)
    assert found[0] == pytest.approx(expected, rel=1e-9)
    assert found[1] == pytest.approx(expected / 10, rel=1e-9)


# CASCODE GATE

def test_cascode_gate_residue_of_known_values():
    # 1 uS over 1e-11 V s per volt gives 1e-17 C, and 5 pF over 2e-5 V per volt gives 1e-16 C, on 15 pF
    found = crosstalk.cascode_gate_residue(1e-6, 5e-12, 1e-11, 2e-5, 15e-12)
    assert found == pytest.approx((1e-17 + 1e-16) / 15e-12, rel=1e-9)
    assert crosstalk.cascode_gate_residue(1e-6, 5e-12, -1e-11, -2e-5, 15e-12) == pytest.approx(-found)


# TWO SLOTS

def test_band_change_at_the_band_top_and_at_half_the_rate():
    assert crosstalk.band_change(7500, 40e3) == pytest.approx(2 * np.sin(np.pi * 0.1875))
    assert crosstalk.band_change(20e3, 40e3) == pytest.approx(2.0)


GATE_TAU = 1.5e-6


def slot_waves(swing, next_ratio, vrst_ratio, cycle, x_gap, divider, common=0.0, gate_kick=-6e-4):
    """Two copies whose INT, VRST, SG, X and VCG differ by the given amounts at the deck's reads."""
    time = np.linspace(0, crosstalk.SLOTS_STOP_S, 6601)
    def ramp(start, stop, level):
        return level * np.clip((time - start) / (stop - start), 0, 1)
    integrator = ramp(630e-9, crosstalk.SWING_S, swing) - ramp(3130e-9, 3140e-9, swing)
    integrator = integrator + ramp(3755e-9, crosstalk.NEXT_S, next_ratio * swing)
    vrst = ramp(crosstalk.NEXT_S, crosstalk.NEXT_SAMPLE_S, vrst_ratio * swing)
    x = ramp(3200e-9, 3300e-9, x_gap)
    gate = divider * x + ramp(3200e-9, 3300e-9, cycle * swing)
    vcg = np.where(time > 3200e-9, gate_kick * swing * np.exp(-(time - 3200e-9) / GATE_TAU), 0.0)
    drift = common * time / time[-1]
    waves = []
    for sign in (1, -1):
        waves += [0.5 + drift + sign * (integrator + vrst), 0.5 + drift + sign * vrst,
                  0.85 + drift + sign * gate, 0.52 + drift + sign * x, 0.4 + drift + sign * vcg]
    return time, [waves[index] for index in (0, 5, 1, 6, 2, 7, 3, 8, 4, 9)]


@pytest.mark.parametrize("swing", [0.05, -0.05])
def test_slot_figures_refer_each_read_to_the_swing(swing):
    time, waves = slot_waves(swing, -5e-4, 2e-5, -4e-8, 10e-6, 4.8e-4, common=3e-3)
    found = crosstalk.slot_figures(time, waves, 4.8e-4)
    assert found["swing_v"] == pytest.approx(0.05, rel=1e-6)
    assert found["vrst"] == pytest.approx(2e-5, rel=1e-3)
    assert found["cycle"] == pytest.approx(-4e-8, rel=1e-3)
    start, stop = (np.exp(-(at - 3200e-9) / GATE_TAU) for at in (crosstalk.NEXT_START_S, crosstalk.NEXT_S))
    assert found["gate_integral"] == pytest.approx(-6e-4 * GATE_TAU * (start - stop), rel=1e-3)
    assert found["gate_change"] == pytest.approx(-6e-4 * (stop - start), rel=1e-3)


def test_slot_figures_swapped_copies_keep_the_ratios():
    time, waves = slot_waves(0.05, -5e-4, 2e-5, -4e-8, 10e-6, 4.8e-4)
    swapped = [waves[index ^ 1] for index in range(10)]
    straight, turned = crosstalk.slot_figures(time, waves, 4.8e-4), crosstalk.slot_figures(time, swapped, 4.8e-4)
    for name in ("vrst", "cycle", "gate_integral", "gate_change"):
        assert turned[name] == pytest.approx(straight[name], rel=1e-9)


def test_slot_figures_refuse_a_short_record_and_no_swing():
    time, waves = slot_waves(0.05, -5e-4, 2e-5, -4e-8, 10e-6, 4.8e-4)
    with pytest.raises(RuntimeError, match="span"):
        crosstalk.slot_figures(time[:4000], [wave[:4000] for wave in waves], 4.8e-4)
    time, waves = slot_waves(1e-5, -5e-4, 2e-5, -4e-8, 10e-6, 4.8e-4)
    with pytest.raises(RuntimeError, match="too little"):
        crosstalk.slot_figures(time, waves, 4.8e-4)


# TOTAL

def test_two_equal_paths_add_3_db_in_power_and_6_db_in_amplitude():
    assert crosstalk.power_sum_db([-70, -70]) == pytest.approx(-66.99, abs=0.01)
    assert crosstalk.amplitude_sum_db([-70, -70]) == pytest.approx(-63.98, abs=0.01)


@pytest.mark.parametrize("levels, neighbour", [((-60, -80), "previous"), ((-80, -60), "next")])
@pytest.mark.parametrize("total", [crosstalk.power_sum_db, crosstalk.amplitude_sum_db])
def test_worst_neighbour_in_both_orders(levels, neighbour, total):
    reach = {"one": ("previous",), "two": ("next",), "common": ("previous", "next")}
    worst, totals = crosstalk.worst_db({"one": levels[0], "two": levels[1], "common": -70}, reach, total)
    assert worst == pytest.approx(total([-60, -70]))
    assert max(totals, key=totals.get) == neighbour


# SIMULATOR OUTPUT

def test_missing_tables_fail(tmp_path):
    with pytest.raises(RuntimeError, match="missing"):
        crosstalk.core_parameters(tmp_path)
    with pytest.raises(RuntimeError, match="missing"):
        crosstalk.path_parameters(tmp_path)


def test_garbled_tables_fail(tmp_path):
    (tmp_path / "reset_dc.dat").write_text("-1e-4 -0.07\n0 0\n1e-4 abc\n")
    with pytest.raises(RuntimeError):
        crosstalk.core_parameters(tmp_path)
    for name in ("drive", "own", "wire", "int", "sink", "gate"):
        (tmp_path / f"{name}.dat").write_text("100 1 0\n1000 1 0\n")
    with pytest.raises(RuntimeError, match="columns"):
        crosstalk.path_parameters(tmp_path)


def test_missing_and_garbled_slot_tables_fail(tmp_path):
    with pytest.raises(RuntimeError, match="missing"):
        crosstalk.read_slots(tmp_path)
    (tmp_path / "slots.dat").write_text(" ".join(["0"] * 16) + "\n")
    with pytest.raises(RuntimeError, match="columns"):
        crosstalk.read_slots(tmp_path)
    (tmp_path / "slots.dat").write_text(" ".join(["0", "nan"] * 10) + "\n")
    with pytest.raises(RuntimeError, match="finite"):
        crosstalk.read_slots(tmp_path)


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
    write("gate", 2)
    with pytest.raises(RuntimeError, match="grid"):
        crosstalk.path_parameters(tmp_path)
