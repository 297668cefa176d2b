import os
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from model import folding, spice
from model.timing import MODES

ROOT = Path(__file__).resolve().parent.parent
AP_BAND = (300.0, 7500.0)
LFP_BAND = (1.0, 1000.0)
PROBE_HZ = 1e3
SWEEP = {"points": 20, "start": 0.1, "stop": 20e6}

CONTROL = """
noise v(int,vrst) vsig dec {points} {start} {stop}
setplot noise1
wrdata {folder}/integrator.dat onoise_spectrum
noise v(vrst) vsig dec {points} {start} {stop}
setplot noise3
wrdata {folder}/vrst.dat onoise_spectrum
noise v(outq) vsig dec {points} {start} {stop}
setplot noise5
wrdata {folder}/buffer.dat onoise_spectrum
ac dec {points} {start} {stop}
wrdata {folder}/signal.dat v(int,vrst)
alter vsig acmag=0
alter iprobe acmag=1
ac dec {points} {start} {stop}
wrdata {folder}/impedance.dat v(int,vrst)
alter iprobe acmag=0
alter iquiet acmag=1
ac lin 1 {probe} {probe}
wrdata {folder}/buffer_gain.dat v(outq) v(quiet)"""

FAST_CONTROL = """
alter vsig acmag=0
alter iprobe acmag=1
ac lin 1 {probe} {probe}
wrdata {folder}/fast_impedance.dat v(int,vrst)"""

BUFFER_PROBE = """
* BUFFER GAIN PROBE
iquiet 0 quiet dc 0 ac 0
"""


def read_table(path, width):
    """A wrdata file of the given number of columns (a real vector takes two, a complex one three)."""
    path = Path(path)
    if not path.exists():
        raise RuntimeError(f"{path} is missing: the simulation did not write it")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise RuntimeError(f"{path} is not a numeric table: {error}") from None
    if data.shape[0] == 0 or data.shape[1] != width:
        raise RuntimeError(f"{path} has {data.shape[1]} columns, not {width}")
    if not np.all(np.isfinite(data)):
        raise RuntimeError(f"{path} holds values that are not finite")
    return data


def point_ratio(path, name, frequency=None):
    """The first complex vector over the second at the one point of a wrdata file of two complex AC vectors."""
    data = read_table(path, 6)
    if frequency is not None and (data.shape[0] != 1 or abs(data[0, 0] - frequency) > 1e-6 * frequency):
        raise RuntimeError(f"{path} is not one point at {frequency:.4g} Hz")
    numerator, denominator = complex(data[0, 1], data[0, 2]), complex(data[0, 4], data[0, 5])
    if abs(denominator) == 0:
        raise RuntimeError(f"{path}: the {name} carries no signal")
    return numerator / denominator


def spectrum(path, column=1, columns=1):
    """Frequency and one-sided PSD (V^2/Hz) from a wrdata file of noise densities in V/sqrt(Hz)."""
    data = read_table(path, 2 * columns)
    return data[:, 0], data[:, 2 * column - 1] ** 2


def response(path):
    """Frequency and complex response from a wrdata file of one complex AC vector."""
    data = read_table(path, 3)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def at_frequency(frequency, values, target):
    """A complex response at the target frequencies, interpolated on the log-frequency grid."""
    target = np.asarray(target, float)
    if np.any(target < frequency[0] * (1 - 1e-6)) or np.any(target > frequency[-1] * (1 + 1e-6)):
        raise RuntimeError(f"the sweep {frequency[0]:.3g}..{frequency[-1]:.3g} Hz does not cover the frequencies asked")
    log_f, log_t = np.log(frequency), np.log(target)
    return np.interp(log_t, log_f, values.real) + 1j * np.interp(log_t, log_f, values.imag)


def integrator_current(frequency, output_psd, impedance):
    """PSD (A^2/Hz) of the noise current into INT, recovered from v(INT) through the whole INT impedance."""
    if len(frequency) != len(output_psd) or len(frequency) != len(impedance):
        raise RuntimeError("the noise and impedance sweeps do not share one frequency grid")
    if np.any(np.abs(impedance) == 0):
        raise RuntimeError("the INT impedance is zero at some frequency")
    return output_psd / np.abs(impedance) ** 2


def in_band_load(signal, impedance, frequency, probe=PROBE_HZ):
    """Signal transconductance (A/V at the electrode) and INT capacitance, both at the probe frequency."""
    admittance = complex(1 / at_frequency(frequency, impedance, probe))
    if admittance.real <= 0 or admittance.imag <= 0:
        raise RuntimeError(f"the INT admittance {admittance:.4g} S is not a resistor beside a capacitor")
    transconductance = abs(complex(at_frequency(frequency, signal, probe)) * admittance)
    return transconductance, admittance.imag / (2 * np.pi * probe)


def hold_response(frequency, memory, rate):
    """|H|^2 of the hold's memory at each frequency: a first-order filter at the sample rate that keeps
    memory of the old level at each sample, unity at DC."""
    if not 0 <= memory < 1:
        raise RuntimeError(f"a hold memory of {memory:.4g} is not a share")
    phase = 2 * np.pi * np.asarray(frequency, float) / rate
    return (1 - memory) ** 2 / (1 - 2 * memory * np.cos(phase) + memory ** 2)


class NoiseRun(NamedTuple):
    frequency: np.ndarray
    current_psd: np.ndarray
    vrst_f: np.ndarray
    vrst_psd: np.ndarray
    buffer_f: np.ndarray
    buffer_psd: np.ndarray
    gm: float
    capacitance: float
    fast_capacitance: float
    buffer_gain: float


class Setting(NamedTuple):
    window: float
    rate: float
    ci: float
    hold: float
    gain: float
    buffer_gain: float
    memory: float


def setting(mode, run, ci=None, hold=None, buffer_gain=None, memory=None):
    """The mode's timing and capacitances. Without measured values the INT capacitance is the one the run
    read in that mode, the hold is the drawn one, and the memory is the hold's share of both."""
    timing = MODES[mode]
    if ci is None:
        ci = run.capacitance if mode == "record" else run.fast_capacitance
    hold = timing["hold_f"] if hold is None else hold
    buffer_gain = run.buffer_gain if buffer_gain is None else buffer_gain
    memory = hold / (hold + ci) if memory is None else memory
    window = timing["integration_s"]
    return Setting(window, timing["rate_hz"], ci, hold, run.gm * window / ci, buffer_gain, memory)


def part_spectra(mode, grid, run, kelvin, **measured):
    """Input-referred PSD (V^2/Hz) of each noise part in the sampled output, on grid (below half the
    sample rate).

    The INT current is integrated over the window and referred by the in-band transconductance, so a
    source behind the wire pole keeps the signal's own filtering. VRST, reset and hold noise are voltages
    sampled at the slot end and referred by the integrator gain. The buffer follows the hold, so its noise
    is referred through the buffer gain and the hold's memory response as well.
    """
    window, rate, ci, hold, gain, buffer_gain, memory = setting(mode, run, **measured)
    sampled = 1 / (rate / 2) / gain ** 2
    output_gain = gain * buffer_gain
    return {
        "pixel_wire_sink": folding.folded_psd(run.frequency, run.current_psd / run.gm ** 2, window, rate, grid),
        "reset_ktc": np.full(len(grid), folding.ktc(ci, kelvin) * sampled),
        "hold_ktc": np.full(len(grid), folding.ktc(hold * ci / (hold + ci), kelvin) * sampled),
        "vrst": folding.folded_psd(run.vrst_f, run.vrst_psd, 0.0, rate, grid) / gain ** 2,
        "buffer": folding.folded_psd(run.buffer_f, run.buffer_psd, 0.0, rate, grid) / output_gain ** 2
                  / hold_response(grid, memory, rate),
    }


def band_parts(mode, run, kelvin, band, points=400, **measured):
    """RMS of each part over the band (Hz), folded from its spectrum."""
    low, high = band
    if not 0 < low < high < MODES[mode]["rate_hz"] / 2:
        raise RuntimeError(f"the band {low}..{high} Hz does not lie below half the sample rate")
    grid = np.geomspace(low, high, points)
    return {name: float(np.sqrt(np.trapezoid(psd, grid)))
            for name, psd in part_spectra(mode, grid, run, kelvin, **measured).items()}


def mode_figures(mode, run, kelvin, **measured):
    """Input-referred noise of one mode in V rms: the AP band total, the LFP band total, the AP band parts
    and the integrator gain. measured may hold ci, hold, buffer_gain and memory of the mode."""
    parts = band_parts(mode, run, kelvin, AP_BAND, **measured)
    lfp = band_parts(mode, run, kelvin, LFP_BAND, **measured)
    total = float(np.sqrt(sum(value ** 2 for value in parts.values())))
    lfp_total = float(np.sqrt(sum(value ** 2 for value in lfp.values())))
    return total, lfp_total, parts, setting(mode, run, **measured).gain


def input_spectrum(mode, grid, run, kelvin, **measured):
    """One-sided PSD (V^2/Hz) of the sampled output of one mode, referred to the input, on grid (below half
    the sample rate). Its integral over a band gives the band figures of mode_figures."""
    return sum(part_spectra(mode, grid, run, kelvin, **measured).values())


def fast_deck(text):
    """The noise deck's integrator core in fast mode: HALF open and CIB parked on VRST."""
    record = "ch8 0 vdd vdd 0 0 vdd\n"
    if text.count(record) != 1:
        raise RuntimeError("the noise deck has no single integrator core with record-mode switch states")
    return text.replace(record, "ch8 0 vdd 0 vdd vdd 0\n")


def probe_capacitance(path, frequency=PROBE_HZ):
    """INT capacitance from one AC point of v(INT, VRST) for a 1 A probe current."""
    found_f, impedance = response(path)
    if len(found_f) != 1 or abs(found_f[0] - frequency) > 1e-6 * frequency:
        raise RuntimeError(f"{path} is not one point at {frequency:.4g} Hz")
    admittance = 1 / impedance[0]
    if admittance.imag <= 0:
        raise RuntimeError(f"{path}: INT does not look capacitive ({admittance:.4g} S)")
    return admittance.imag / (2 * np.pi * frequency)


def follower_gain(path, frequency=PROBE_HZ):
    """Small-signal gain of the quiet buffer copy, from one AC point of its output and input."""
    gain = point_ratio(path, "buffer input", frequency)
    if not 0.5 < gain.real < 1.05:
        raise RuntimeError(f"{path}: buffer gain {gain:.4g} is not a follower's")
    return abs(gain)


def simulate(header, netlist, folder):
    """The noise deck at the corner, read back as the INT noise current, the VRST and buffer spectra, the
    in-band load, the fast-mode INT capacitance and the buffer gain."""
    body = (ROOT / "benches/noise.sp").read_text().split("\n", 1)[1] + BUFFER_PROBE
    written = ("integrator.dat", "vrst.dat", "buffer.dat", "signal.dat", "impedance.dat", "buffer_gain.dat")
    spice.run(folder, "noise_run", spice.deck_text("noise of one pixel in its integrate state", header, netlist, body,
                                                  CONTROL.format(folder=folder, probe=PROBE_HZ, **SWEEP)), written)
    spice.run(folder, "noise_fast", spice.deck_text("INT capacitance of the noise deck in fast mode", header, netlist,
                                                    fast_deck(body), FAST_CONTROL.format(folder=folder, probe=PROBE_HZ)),
              ("fast_impedance.dat",))
    frequency, output_psd = spectrum(folder / "integrator.dat")
    vrst_f, vrst_psd = spectrum(folder / "vrst.dat")
    buffer_f, buffer_psd = spectrum(folder / "buffer.dat")
    signal_f, signal = response(folder / "signal.dat")
    impedance_f, impedance = response(folder / "impedance.dat")
    if not np.array_equal(signal_f, impedance_f):
        raise RuntimeError("the two AC sweeps do not share one frequency grid")
    current_psd = integrator_current(frequency, output_psd, at_frequency(impedance_f, impedance, frequency))
    gm, capacitance = in_band_load(signal, impedance, impedance_f)
    return NoiseRun(frequency, current_psd, vrst_f, vrst_psd, buffer_f, buffer_psd, gm, capacitance,
                    probe_capacitance(folder / "fast_impedance.dat"), follower_gain(folder / "buffer_gain.dat"))


def main():
    header, netlist, folder = spice.corner_files()
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    try:
        run = simulate(header, netlist, folder)
        figures = {mode: mode_figures(mode, run, kelvin) for mode in MODES}
        lfp = band_parts("record", run, kelvin, LFP_BAND)
    except RuntimeError as error:
        sys.exit(str(error))

    print("note: figures are .noise estimates folded by the model; they exclude the electrode's own thermal noise")
    print(f"signal_gm_us = {run.gm * 1e6:.4g}")
    print(f"ci_record_pf = {run.capacitance * 1e12:.4g}")
    print(f"ci_fast_pf = {run.fast_capacitance * 1e12:.4g}")
    print(f"buffer_gain = {run.buffer_gain:.4f}")
    for mode, (_, _, parts, gain) in figures.items():
        print(f"{mode}_int_gain = {gain:.4g}")
        for name, value in parts.items():
            print(f"{mode}_{name}_uvrms = {value * 1e6:.4g}")
    for name, value in lfp.items():
        print(f"record_lfp_{name}_uvrms = {value * 1e6:.4g}")
    print(f"record_ap_uvrms = {figures['record'][0] * 1e6:.4g}")
    print(f"fast_ap_uvrms = {figures['fast'][0] * 1e6:.4g}")
    print(f"record_lfp_uvrms = {figures['record'][1] * 1e6:.4g}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
