import numpy as np
import pytest

from model import column, noise

LINEAR = np.polynomial.Polynomial([0.0, -60e-6])
UNITY = np.polynomial.Polynomial([0.0, 1.0])


def test_small_signal_gain_is_the_product_of_the_chain():
    gain = column.small_signal_gain(0.95, 60e-6, 2.5e-6, 15e-12, 0.97)
    assert gain == pytest.approx(0.95 * 60e-6 * 2.5e-6 / 15e-12 * 0.97, rel=1e-12)
    assert gain == pytest.approx(9.215, rel=1e-4)


def test_step_gain_without_memory_equals_the_small_signal_gain():
    gain = column.step_gain(LINEAR, UNITY, 0.95, 2.5e-6, 15e-12, 0.0)
    assert gain == pytest.approx(column.small_signal_gain(0.95, 60e-6, 2.5e-6, 15e-12, 1.0), rel=1e-9)


def test_step_gain_counts_the_hold_memory_of_each_sample():
    # a half memory keeps half the old level after one sample of the step and a quarter after two
    linear = 60e-6 * 2.5e-6 / 15e-12
    assert column.step_gain(LINEAR, UNITY, 1.0, 2.5e-6, 15e-12, 0.5) == pytest.approx(0.5 * linear, rel=1e-9)
    assert column.step_gain(LINEAR, UNITY, 1.0, 2.5e-6, 15e-12, 0.5, after=2) == pytest.approx(0.75 * linear, rel=1e-9)


def test_step_gain_takes_the_falling_gate_of_the_deck():
    # a PMOS current that grows faster for a falling gate gives more gain on the deck's step, not less
    rising = np.polynomial.Polynomial([0.0, -60e-6, 0.5e-3])
    falling = np.polynomial.Polynomial([0.0, -60e-6, -0.5e-3])
    linear = column.step_gain(LINEAR, UNITY, 1.0, 2.5e-6, 15e-12, 0.0)
    assert column.step_gain(rising, UNITY, 1.0, 2.5e-6, 15e-12, 0.0) > linear * 1.01
    assert column.step_gain(falling, UNITY, 1.0, 2.5e-6, 15e-12, 0.0) < linear * 0.99


def test_held_levels_follow_the_charge_sharing():
    assert column.held([1.0, 1.0, 1.0], 0.1) == pytest.approx([0.9, 0.99, 0.999])
    assert column.held([1.0, 0.0], 0.25) == pytest.approx([0.75, 0.1875])


def test_memory_is_the_hold_share_of_the_sampling_capacitance():
    assert column.memory(15e-12, 16.5e-12) == pytest.approx(1.5 / 16.5)
    with pytest.raises(RuntimeError):
        column.memory(16.5e-12, 15e-12)


def test_harmonic_distortion_of_a_known_record():
    phase = 2 * np.pi * np.arange(1000) * 25 / 1000
    assert column.harmonic_distortion_db(np.sin(phase) + 0.01 * np.sin(2 * phase)) == pytest.approx(-40, abs=1e-6)
    assert column.harmonic_distortion_db(np.sin(phase) + 0.01 * np.cos(3 * phase)) == pytest.approx(-40, abs=1e-6)


def test_sampled_tone_gives_the_second_harmonic_of_a_square_law():
    # i = -g v + k v^2 with a sine of amplitude a: HD2 = k a / (2 g)
    g, k, amplitude = 60e-6, 1e-3, 2.5e-3
    pixel = np.polynomial.Polynomial([0.0, -g, k])
    samples = column.sampled_tone(pixel, UNITY, amplitude, 1e-9, 15e-12, 0.0, 40e3)
    expected = 20 * np.log10(k * amplitude / (2 * g))
    assert column.harmonic_distortion_db(samples) == pytest.approx(expected, abs=0.05)


def test_record_without_a_tone_fails():
    with pytest.raises(RuntimeError):
        column.harmonic_distortion_db(np.ones(1000))


def test_agreement_is_a_magnitude_in_both_orders():
    assert column.agreement_db(19.5, 19.2) == pytest.approx(0.3)
    assert column.agreement_db(19.2, 19.5) == pytest.approx(0.3)


def test_spread_is_relative_sigma():
    assert column.spread([1.0, 3.0]) == pytest.approx(np.sqrt(2) / 2)
    with pytest.raises(RuntimeError):
        column.spread([1.0])


def test_capacitance_from_one_ac_point(tmp_path):
    frequency, capacitance = 1e4, 15e-12
    impedance = 1 / (1e-5 + 2j * np.pi * frequency * capacitance)
    table = tmp_path / "record_integrate.dat"
    table.write_text(f"{frequency} {impedance.real} {impedance.imag}\n")
    assert column.capacitance(table) == pytest.approx(capacitance, rel=1e-9)
    table.write_text(f"{frequency} {impedance.real} {-impedance.imag}\n")
    with pytest.raises(RuntimeError):
        column.capacitance(table)


def test_gate_share_reads_gate_over_electrode(tmp_path):
    table = tmp_path / "pixel_input.dat"
    table.write_text("1000 -0.95 0.0 1000 -1.0 0.0\n")
    assert column.gate_share(table) == pytest.approx(0.95)
    table.write_text("1000 -1.5 0.0 1000 -1.0 0.0\n")
    with pytest.raises(RuntimeError):
        column.gate_share(table)


@pytest.mark.parametrize("text", ["", "1 2\n", "0 1e-7 x\n", "1 nan\n"])
def test_garbled_transfer_fails(tmp_path, text):
    table = tmp_path / "pixel_transfer.dat"
    table.write_text(text)
    with pytest.raises(RuntimeError):
        column.pixel_transfer(table)


def test_missing_block_output_fails(tmp_path):
    with pytest.raises(RuntimeError, match="missing"):
        column.parameters(tmp_path)


def test_mismatch_header_swaps_both_mos_sections_and_fixes_the_seed():
    header = (".lib /k/cornerMOSlv.lib mos_ss\n.lib /k/cornerMOShv.lib mos_ss\n.lib /k/cornerCAP.lib cap_wcs\n"
              ".option seed=1 method=gear\n")
    swapped = column.mismatch_header(header, seed=11)
    assert "mos_ss_mismatch" in swapped.splitlines()[0] and "mos_ss_mismatch" in swapped.splitlines()[1]
    assert "cap_wcs\n" in swapped and "seed=11 " in swapped
    with pytest.raises(RuntimeError):
        column.mismatch_header(".lib /k/cornerCAP.lib cap_wcs\n.option seed=1\n")


def test_supply_power_reads_each_group(tmp_path):
    table = tmp_path / "supply_power.txt"
    table.write_text("pixel_w = 7.1e-06\nbias_pixel_rail_w = 1.6e-05\nbias_base_rail_w = 2.2e-05\nbuffers_w = 2.8e-05\n")
    assert column.supply_power(table) == {"pixel_w": 7.1e-6, "bias_pixel_rail_w": 1.6e-5,
                                          "bias_base_rail_w": 2.2e-5, "buffers_w": 2.8e-5}
    table.write_text("pixel_w = -7.1e-06\nbias_pixel_rail_w = 1.6e-05\nbias_base_rail_w = 2.2e-05\nbuffers_w = 2.8e-05\n")
    with pytest.raises(RuntimeError):
        column.supply_power(table)
    table.write_text("pixel_w = 7.1e-06\n")
    with pytest.raises(RuntimeError, match="bias_pixel_rail_w"):
        column.supply_power(table)


def test_fast_variant_sets_the_mode_and_renames_the_tables():
    deck = ".param fast=0\nwrdata record_integrate.dat x\nwrdata record_open.dat x\nwrdata record_sample.dat x\n"
    fast = column.fast_variant(deck)
    assert ".param fast=1\n" in fast and "record_" not in fast and fast.count("wrdata fast_") == 3
    with pytest.raises(RuntimeError):
        column.fast_variant(deck.replace(".param fast=0\n", ""))


# KNOWN ANSWERS OF THE WHOLE MODEL
# A synthetic set of block files with round values: a pixel of 50 uS with a square term, a buffer of
# gain 0.95, a gate share of 0.9 and INT capacitances whose hold share gives 10% and 20% memories.
GM = 50e-6
SQUARE = 2e-3
BUFFER_GAIN = 0.95
SHARE = 0.9
CORNER_HZ = 0.4
CAPACITANCES = {"record": (15e-12, 16.2e-12, 18e-12), "fast": (7.8e-12, 6.2e-12, 7.75e-12)}
SPREAD_GM = GM * np.array([1.0, 1.02, 0.98, 1.01, 0.99, 1.03, 0.97, 1.0, 1.0, 1.02, 0.98, 1.01, 0.99, 1.03, 0.97, 1.0])


def write_ac_point(path, capacitance, frequency=1e4, conductance=1e-5):
    impedance = 1 / (conductance + 2j * np.pi * frequency * capacitance)
    path.write_text(f"{frequency} {impedance.real} {impedance.imag}\n")


def block_files(folder):
    gate = np.linspace(-12e-3, 12e-3, 97)
    current = -GM * gate + SQUARE * gate ** 2
    np.savetxt(folder / "pixel_transfer.dat", np.column_stack([gate, current]))
    buffer_in = np.linspace(-0.2, 0.2, 41)
    np.savetxt(folder / "buffer_transfer.dat",
               np.column_stack([buffer_in, 0.3 + BUFFER_GAIN * buffer_in, buffer_in, 0 * buffer_in]))
    (folder / "pixel_input.dat").write_text(f"1000 {-SHARE} 0.0 1000 -1.0 0.0\n")
    frequency = np.geomspace(1e-3, 1e3, 61)
    highpass = SHARE * (1j * frequency / CORNER_HZ) / (1 + 1j * frequency / CORNER_HZ)
    np.savetxt(folder / "pixel_highpass.dat", np.column_stack([
        frequency, highpass.real, highpass.imag, frequency, np.ones_like(frequency), np.zeros_like(frequency)]))
    sweep = np.array([-1e-3, 0.0, 1e-3])
    columns = []
    for value in SPREAD_GM:
        columns += [sweep, -value * sweep]
    np.savetxt(folder / "spread.dat", np.column_stack(columns))
    (folder / "supply_power.txt").write_text(
        "pixel_w = 7.1e-06\nbias_pixel_rail_w = 1.6e-05\nbias_base_rail_w = 2.2e-05\nbuffers_w = 2.8e-05\n")
    for mode, (integrate, open_f, sample) in CAPACITANCES.items():
        write_ac_point(folder / f"{mode}_integrate.dat", integrate)
        write_ac_point(folder / f"{mode}_open.dat", open_f)
        write_ac_point(folder / f"{mode}_sample.dat", sample)


def test_parameters_of_synthetic_block_files(tmp_path):
    block_files(tmp_path)
    found = column.parameters(tmp_path)
    assert found["gm_s"] == pytest.approx(GM, rel=1e-6)
    assert found["buffer_gain"] == pytest.approx(BUFFER_GAIN, rel=1e-6)
    assert found["gate_share"] == pytest.approx(SHARE, rel=1e-9)
    assert found["highpass_hz"] == pytest.approx(CORNER_HZ, rel=0.01)
    assert found["pixel_polynomial"][2] == pytest.approx(SQUARE, rel=1e-4)
    assert found["gm_spread"] == pytest.approx(np.std(SPREAD_GM, ddof=1) / np.mean(SPREAD_GM), rel=1e-6)
    assert found["record_ci_f"] == pytest.approx(15e-12, rel=1e-9)
    assert found["fast_ci_f"] == pytest.approx(7.8e-12, rel=1e-9)
    assert found["record_memory"] == pytest.approx(0.1, rel=1e-9)
    assert found["fast_memory"] == pytest.approx(0.2, rel=1e-9)
    assert found["record_hold_f"] == pytest.approx(1.8e-12, rel=1e-6)
    assert found["fast_hold_f"] == pytest.approx(1.55e-12, rel=1e-6)
    assert found["power_w"]["buffers_w"] == pytest.approx(2.8e-5)


def test_spread_transconductance_reads_each_pixel(tmp_path):
    block_files(tmp_path)
    assert column.spread_transconductance(tmp_path / "spread.dat") == pytest.approx(SPREAD_GM, rel=1e-9)


def synthetic_found(**changes):
    found = {"gate_share": SHARE, "gm_s": GM, "buffer_gain": BUFFER_GAIN, "highpass_hz": CORNER_HZ,
             "pixel_polynomial": [0.0, -GM, SQUARE], "buffer_polynomial": [0.3, BUFFER_GAIN], "gm_spread": 0.01,
             "record_ci_f": 15e-12, "fast_ci_f": 7.8e-12, "record_memory": 0.1, "fast_memory": 0.2}
    found.update(changes)
    return found


def test_gains_of_a_synthetic_chain():
    figures = column.gains(synthetic_found())
    record = SHARE * GM * 2.5e-6 / 15e-12 * BUFFER_GAIN
    fast = SHARE * GM * 1.25e-6 / 7.8e-12 * BUFFER_GAIN
    assert figures["record_gain_db"] == pytest.approx(20 * np.log10(record), abs=1e-9)
    assert figures["fast_gain_db"] == pytest.approx(20 * np.log10(fast), abs=1e-9)
    assert figures["fast_delta_db"] == pytest.approx(20 * np.log10(record / fast), abs=1e-9)
    assert figures["channel_spread_db"] == pytest.approx(20 * np.log10(1.03), abs=1e-9)


def test_fast_delta_is_a_magnitude_both_ways():
    above = column.gains(synthetic_found(fast_ci_f=7.4e-12))
    below = column.gains(synthetic_found(fast_ci_f=7.6e-12))
    assert above["fast_delta_db"] == pytest.approx(20 * np.log10(15 / 14.8), abs=1e-9)
    assert below["fast_delta_db"] == pytest.approx(20 * np.log10(15.2 / 15), abs=1e-9)


def test_step_gain_of_a_synthetic_chain():
    # one sample of the step keeps (1 - m) of it; the square term adds k s a to a falling gate's current
    figures = column.gains(synthetic_found())
    step = SHARE * 5e-3
    current = GM * step + SQUARE * step ** 2
    expected = current * 2.5e-6 / 15e-12 * 0.9 * BUFFER_GAIN / 5e-3
    assert figures["step_gain_db"] == pytest.approx(20 * np.log10(expected), abs=1e-6)


def test_thd_of_a_synthetic_chain():
    # HD2 = k a / (2 g) with a the gate amplitude, half of 5 mVpp times the gate share, and the hold
    # memory passing 2 kHz a little less than 1 kHz
    figures = column.gains(synthetic_found())
    amplitude = SHARE * 5e-3 / 2
    hold = noise.hold_response([2e3, 1e3], 0.1, 40e3)
    expected = 20 * np.log10(SQUARE * amplitude / (2 * GM)) + 10 * np.log10(hold[0] / hold[1])
    assert figures["thd_db"] == pytest.approx(expected, abs=0.01)


def test_gain_error_reads_the_step_gain():
    figures = {"record_gain_db": 19.40, "step_gain_db": 18.80}
    assert column.gain_error_db(figures, 18.65) == pytest.approx(0.15)
    assert column.gain_error_db(figures, 18.95) == pytest.approx(0.15)


def test_sampled_tone_averages_over_the_window():
    # a window of half the tone period keeps sinc(0.5) = 2 / pi of the tone
    window, tone, rate = 0.5e-3, 1e3, 40e3
    samples = column.sampled_tone(LINEAR, UNITY, 1e-3, window, 15e-12, 0.0, rate, tone=tone, points=401)
    spectrum = np.abs(np.fft.rfft(samples)) * 2 / len(samples)
    expected = 60e-6 * 1e-3 * window / 15e-12 * 2 / np.pi
    assert spectrum[column.THD_PERIODS] == pytest.approx(expected, rel=1e-3)


# FREQUENCY RESPONSE

def test_response_is_the_settled_gain_in_band():
    found = synthetic_found(highpass_hz=0.01)
    settled = 20 * np.log10(SHARE * GM * 2.5e-6 / 15e-12 * BUFFER_GAIN)
    assert column.frequency_response_db(100.0, found) == pytest.approx(settled, abs=2e-3)


def test_response_loses_3_db_at_the_high_pass_corner():
    found = synthetic_found(highpass_hz=2.0)
    settled = column.frequency_response_db(200.0, found)
    assert column.frequency_response_db(2.0, found) - settled == pytest.approx(-10 * np.log10(2), abs=2e-3)


def test_response_falls_by_the_hold_memory_at_7_5_khz():
    # |H|^2 = (1 - m)^2 / (1 - 2 m cos(2 pi f / r) + m^2), beside the window's sinc
    found = synthetic_found(highpass_hz=1e-3, record_memory=0.1)
    phase = 2 * np.pi * 7.5e3 / 40e3
    hold = 0.9 / np.sqrt(1 - 0.2 * np.cos(phase) + 0.01)
    expected = 20 * np.log10(hold * np.sinc(7.5e3 * 2.5e-6))
    drop = column.frequency_response_db(7.5e3, found) - column.frequency_response_db(10.0, found)
    assert drop == pytest.approx(expected, abs=1e-4)
    assert expected == pytest.approx(-0.621, abs=0.002)


def test_response_keeps_the_window_sinc_at_its_first_half_point():
    # 200 kHz fills half a period in the 2.5 us window and lands on a multiple of the rate, where the hold
    # memory gives back unity
    found = synthetic_found(highpass_hz=1e-3, record_memory=0.1)
    drop = column.frequency_response_db(200e3, found) - column.frequency_response_db(10.0, found)
    assert drop == pytest.approx(20 * np.log10(2 / np.pi), abs=1e-3)


def test_fast_response_uses_the_fast_capacitance_and_memory():
    found = synthetic_found(highpass_hz=1e-3)
    settled = 20 * np.log10(SHARE * GM * 1.25e-6 / 7.8e-12 * BUFFER_GAIN)
    hold = 20 * np.log10(0.8 / np.sqrt(1 - 0.4 * np.cos(2 * np.pi * 7.5e3 / 80e3) + 0.04))
    window = 20 * np.log10(np.sinc(7.5e3 * 1.25e-6))
    assert column.frequency_response_db(7.5e3, found, "fast") == pytest.approx(settled + hold + window, abs=1e-6)


def test_highpass_corner_needs_a_sweep_through_it(tmp_path):
    block_files(tmp_path)
    data = np.loadtxt(tmp_path / "pixel_highpass.dat")
    table = tmp_path / "short.dat"
    np.savetxt(table, data[data[:, 0] > 2.0])
    with pytest.raises(RuntimeError, match="under the high-pass corner"):
        column.highpass_corner(table)
    np.savetxt(table, data[::-1])
    with pytest.raises(RuntimeError):
        column.highpass_corner(table)
