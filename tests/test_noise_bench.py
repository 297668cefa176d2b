import numpy as np
import pytest

from model import noise, spice


def test_spectrum_squares_the_density(tmp_path):
    table = tmp_path / "spectrum.dat"
    table.write_text("1 2e-8 1 3e-8\n10 1e-8 10 4e-8\n")
    frequency, psd = noise.spectrum(table, 1, 2)
    assert list(frequency) == [1, 10]
    assert psd == pytest.approx([4e-16, 1e-16])
    frequency, psd = noise.spectrum(table, 2, 2)
    assert psd == pytest.approx([9e-16, 16e-16])


def test_missing_table_fails(tmp_path):
    with pytest.raises(RuntimeError, match="missing"):
        noise.spectrum(tmp_path / "none.dat")


@pytest.mark.parametrize("text", ["1 2 3\n", "1 abc\n", "", "1 nan\n"])
def test_garbled_table_fails(tmp_path, text):
    table = tmp_path / "bad.dat"
    table.write_text(text)
    with pytest.raises(RuntimeError):
        noise.spectrum(table)


def test_response_reads_real_and_imaginary(tmp_path):
    table = tmp_path / "ac.dat"
    table.write_text("1000 5.86 -0.057\n2000 4.0 0.5\n")
    frequency, values = noise.response(table)
    assert list(frequency) == [1000, 2000]
    assert values[0] == complex(5.86, -0.057)
    assert values[1] == complex(4.0, 0.5)


def test_interpolation_refuses_a_frequency_outside_the_sweep():
    grid = np.geomspace(10, 1e6, 50)
    with pytest.raises(RuntimeError, match="cover"):
        noise.at_frequency(grid, np.ones(50, complex), [1.0])


def test_current_recovery_refuses_unequal_grids_and_zero_impedance():
    with pytest.raises(RuntimeError):
        noise.integrator_current(np.ones(3), np.ones(3), np.ones(2, complex))
    with pytest.raises(RuntimeError):
        noise.integrator_current(np.ones(2), np.ones(2), np.array([1 + 0j, 0j]))


def test_in_band_load_refuses_a_negative_conductance():
    grid = np.geomspace(10, 1e6, 50)
    with pytest.raises(RuntimeError):
        noise.in_band_load(np.ones(50, complex), np.full(50, -5.0 + 0.1j), grid)


# KNOWN ANSWERS
# A white current S into INT, either straight (after the wire pole) or through a single pole at
# POLE_HZ (before it), with the signal transconductance behind the same pole in both cases.
GRID = np.geomspace(0.1, 2e8, 4000)
LOAD_OHMS = 100e3
CI = 15e-12
GM = 60e-6
POLE_HZ = 300e3
WHITE = 1e-24


def synthetic_bench(filtered):
    omega = 2 * np.pi * GRID
    impedance = 1 / (1 / LOAD_OHMS + 1j * omega * CI)
    pole = 1 / (1 + 1j * GRID / POLE_HZ)
    current_psd = WHITE * (np.abs(pole) ** 2 if filtered else 1.0)
    return current_psd * np.abs(impedance) ** 2, GM * pole * impedance, impedance


def refolded_total(filtered, mode="record"):
    output_psd, signal, impedance = synthetic_bench(filtered)
    gm, capacitance = noise.in_band_load(signal, impedance, GRID)
    current = noise.integrator_current(GRID, output_psd, impedance)
    window = noise.MODES[mode]["integration_s"]
    rate = noise.MODES[mode]["rate_hz"]
    total = noise.folding.band_rms(GRID, current / gm ** 2, window, rate, 1.0, rate / 2 - 1) ** 2
    return total, gm, capacitance, window


def test_in_band_load_reads_gm_and_capacitance():
    _, gm, capacitance, _ = refolded_total(True)
    assert gm == pytest.approx(GM, rel=1e-4)
    assert capacitance == pytest.approx(CI, rel=1e-4)


def test_white_current_after_the_pole_folds_as_white():
    total, _, _, window = refolded_total(False)
    assert total == pytest.approx(WHITE / GM ** 2 / (2 * window), rel=0.01)


def test_white_current_behind_the_pole_folds_as_filtered():
    total, _, _, window = refolded_total(True)
    tau = 1 / (2 * np.pi * POLE_HZ)
    filtered_share = 1 - tau / window * (1 - np.exp(-window / tau))
    assert filtered_share == pytest.approx(0.79, abs=0.01)
    assert total == pytest.approx(WHITE / GM ** 2 / (2 * window) * filtered_share, rel=0.01)


def flat_run(gm=60e-6, capacitance=15e-12, fast_capacitance=7.5e-12, buffer_gain=1.0):
    grid = np.geomspace(0.1, 2e7, 2000)
    flat = np.full_like(grid, 1e-18)
    return noise.NoiseRun(grid, flat * 1e-12, grid, flat, grid, flat, gm, capacitance, fast_capacitance, buffer_gain)


def test_record_and_fast_gain_follow_window_over_capacitance():
    record = noise.mode_figures("record", flat_run(), 300)
    fast = noise.mode_figures("fast", flat_run(), 300)
    assert record[3] == pytest.approx(10.0)
    assert fast[3] == pytest.approx(10.0)
    assert fast[2]["reset_ktc"] == pytest.approx(record[2]["reset_ktc"] * np.sqrt(2) * np.sqrt(0.5), rel=1e-6)


def test_current_refers_by_the_in_band_transconductance():
    low = noise.mode_figures("record", flat_run(gm=30e-6), 300)
    high = noise.mode_figures("record", flat_run(gm=60e-6), 300)
    assert low[2]["pixel_wire_sink"] == pytest.approx(2 * high[2]["pixel_wire_sink"], rel=1e-9)


def test_corner_header_follows_the_deck_defaults():
    text = spice.deck_text("noise", "head.spice", "cells.spice", ".param vdd=1.2 vddp=1.8\nvdd vdd 0 {vdd}", "run")
    assert text.index(".param vdd=1.2") < text.index(".include head.spice") < text.index(".control")
    assert text.index(".include cells.spice") < text.index(".param vdd=1.2")


def test_input_spectrum_integrates_to_the_band_figure():
    run = flat_run()._replace(vrst_psd=np.full(2000, 4e-18))
    total = noise.mode_figures("record", run, 300)[0]
    band = np.geomspace(*noise.AP_BAND, 2000)
    spectrum = noise.input_spectrum("record", band, run, 300)
    assert np.sqrt(np.trapezoid(spectrum, band)) == pytest.approx(total, rel=1e-3)
    fast = noise.input_spectrum("fast", band, run, 300)
    assert not np.allclose(fast, spectrum, rtol=1e-3, atol=0)


# VOLTAGE PARTS
# Spectra that end at 15 kHz have no image inside either band, so each part is its own band integral.
SHORT = np.geomspace(0.1, 15e3, 3000)
FLICKER = 1e-12                                           # V^2 at 1 Hz, falling as 1/f
KELVIN = 300.0


def voltage_run(vrst_psd=None, buffer_psd=None, buffer_gain=1.0, fast_capacitance=7.5e-12):
    quiet = np.zeros_like(SHORT)
    return noise.NoiseRun(SHORT, quiet, SHORT, quiet if vrst_psd is None else vrst_psd, SHORT,
                          quiet if buffer_psd is None else buffer_psd, 60e-6, 15e-12, fast_capacitance, buffer_gain)


def test_vrst_flicker_folds_over_the_lfp_band():
    # a 1/f spectrum holds K ln(high / low) in a band: ln(1000) in the LFP band, ln(25) in the AP band,
    # far more at low frequency than a white share of the AP figure
    run = voltage_run(vrst_psd=FLICKER / SHORT)
    total, lfp, parts, gain = noise.mode_figures("record", run, KELVIN)
    assert gain == pytest.approx(10.0)
    assert parts["vrst"] == pytest.approx(np.sqrt(FLICKER * np.log(25)) / 10, rel=1e-3)
    lfp_parts = noise.band_parts("record", run, KELVIN, noise.LFP_BAND)
    assert lfp_parts["vrst"] == pytest.approx(np.sqrt(FLICKER * np.log(1000)) / 10, rel=1e-3)
    white_lfp = np.sqrt(lfp_parts["reset_ktc"] ** 2 + lfp_parts["hold_ktc"] ** 2)
    assert lfp == pytest.approx(np.hypot(lfp_parts["vrst"], white_lfp), rel=1e-6)


def test_white_sampled_parts_take_their_share_of_each_band():
    run = voltage_run()
    ap = noise.band_parts("record", run, KELVIN, noise.AP_BAND)
    lfp = noise.band_parts("record", run, KELVIN, noise.LFP_BAND)
    reset = np.sqrt(noise.folding.ktc(15e-12, KELVIN)) / 10
    assert ap["reset_ktc"] == pytest.approx(reset * np.sqrt(7200 / 20000), rel=1e-6)
    assert lfp["reset_ktc"] == pytest.approx(reset * np.sqrt(999 / 20000), rel=1e-6)
    hold = np.sqrt(noise.folding.ktc(1.5e-12 * 15e-12 / 16.5e-12, KELVIN)) / 10
    assert ap["hold_ktc"] == pytest.approx(hold * np.sqrt(7200 / 20000), rel=1e-6)


def test_buffer_noise_refers_through_the_buffer_gain():
    white = np.full_like(SHORT, 1e-16)
    half = noise.band_parts("record", voltage_run(buffer_psd=white, buffer_gain=0.5), KELVIN, noise.AP_BAND, memory=0.0)
    unity = noise.band_parts("record", voltage_run(buffer_psd=white, buffer_gain=1.0), KELVIN, noise.AP_BAND, memory=0.0)
    assert unity["buffer"] == pytest.approx(np.sqrt(1e-16 * 7200) / 10, rel=1e-3)
    assert half["buffer"] == pytest.approx(2 * unity["buffer"], rel=1e-9)


def test_buffer_noise_refers_through_the_hold_memory():
    # 1 / |H|^2 = (1 + m^2 - 2 m cos(2 pi f / r)) / (1 - m)^2, integrated over the band
    memory, rate = 0.5, noise.MODES["record"]["rate_hz"]
    low, high = noise.AP_BAND
    sine = rate / (2 * np.pi) * (np.sin(2 * np.pi * high / rate) - np.sin(2 * np.pi * low / rate))
    expected = np.sqrt(1e-16 * ((1 + memory ** 2) * (high - low) - 2 * memory * sine)) / (1 - memory) / 10
    run = voltage_run(buffer_psd=np.full_like(SHORT, 1e-16))
    found = noise.band_parts("record", run, KELVIN, noise.AP_BAND, points=4000, memory=memory)
    assert found["buffer"] == pytest.approx(expected, rel=1e-4)


def test_hold_memory_defaults_to_the_hold_share_of_the_mode():
    run = voltage_run(fast_capacitance=9e-12)
    assert noise.setting("record", run).memory == pytest.approx(1.5 / 16.5)
    assert noise.setting("fast", run).memory == pytest.approx(1.5 / 10.5)


def test_hold_response_is_unity_at_dc_and_falls_to_nyquist():
    rate = 40e3
    assert noise.hold_response([1e-9, rate / 2], 0.25, rate) == pytest.approx([1.0, (0.75 / 1.25) ** 2])
    assert noise.hold_response([rate / 4], 0.0, rate) == pytest.approx([1.0])
    with pytest.raises(RuntimeError):
        noise.hold_response([1.0], 1.0, rate)


def test_fast_mode_uses_the_measured_fast_capacitance():
    # 0.25 pF of INT does not halve, so fast mode sees 7.75 pF, not 7.5
    run = voltage_run(fast_capacitance=7.75e-12)
    _, _, parts, gain = noise.mode_figures("fast", run, KELVIN)
    window = noise.MODES["fast"]["integration_s"]
    assert gain == pytest.approx(60e-6 * window / 7.75e-12, rel=1e-9)
    rate = noise.MODES["fast"]["rate_hz"]
    expected = np.sqrt(noise.folding.ktc(7.75e-12, KELVIN) * 7200 / (rate / 2)) / gain
    assert parts["reset_ktc"] == pytest.approx(expected, rel=1e-6)
    assert noise.mode_figures("fast", run, KELVIN, ci=7.5e-12)[3] == pytest.approx(10.0)


# FAST DECK AND PROBES

def test_fast_deck_opens_half_and_parks_cib():
    body = (noise.ROOT / "benches/noise.sp").read_text()
    fast = noise.fast_deck(body)
    assert "ch8 0 vdd 0 vdd vdd 0\n" in fast and "ch8 0 vdd vdd 0 0 vdd\n" not in fast
    assert len(fast) == len(body)
    with pytest.raises(RuntimeError):
        noise.fast_deck(fast)


def test_probe_capacitance_reads_one_point(tmp_path):
    table = tmp_path / "fast_impedance.dat"
    impedance = 1 / (1e-5 + 2j * np.pi * 1e3 * 7.75e-12)
    table.write_text(f"1000 {impedance.real} {impedance.imag}\n")
    assert noise.probe_capacitance(table) == pytest.approx(7.75e-12, rel=1e-9)
    table.write_text(f"1000 {impedance.real} {-impedance.imag}\n")
    with pytest.raises(RuntimeError):
        noise.probe_capacitance(table)
    table.write_text(f"2000 {impedance.real} {impedance.imag}\n")
    with pytest.raises(RuntimeError):
        noise.probe_capacitance(table)


def test_follower_gain_is_output_over_input(tmp_path):
    table = tmp_path / "buffer_gain.dat"
    table.write_text("1000 0.4859 0.0 1000 0.5 0.0\n")
    assert noise.follower_gain(table) == pytest.approx(0.9718)
    table.write_text("1000 -0.4859 0.0 1000 0.5 0.0\n")
    with pytest.raises(RuntimeError):
        noise.follower_gain(table)
    table.write_text("1000 0.4859 0.0\n")
    with pytest.raises(RuntimeError):
        noise.follower_gain(table)
