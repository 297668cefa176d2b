import numpy as np
import pytest

from model import column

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
