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
wrdata {folder}/impedance.dat v(int,vrst)"""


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


def mode_figures(mode, frequency, current_psd, vrst_f, vrst_psd, buffer_f, buffer_psd, gm, capacitance, kelvin,
                 ci=None, hold=None):
    """Input-referred band noise of one mode, with its parts, in V rms.

    The INT current is integrated over the window and referred by the in-band transconductance, so a
    source behind the wire pole keeps the signal's own filtering. VRST, reset and hold noise are voltages
    sampled at the slot end, referred by the integrator gain. ci and hold, where given, are the mode's
    measured INT and hold capacitances in place of the record INT capacitance and the drawn hold value.
    """
    timing = MODES[mode]
    window, rate = timing["integration_s"], timing["rate_hz"]
    ci = capacitance * timing["ci_share"] if ci is None else ci
    gain = gm * window / ci
    hold = timing["hold_f"] if hold is None else hold
    input_psd = current_psd / gm ** 2
    parts = {
        "pixel_wire_sink": folding.band_rms(frequency, input_psd, window, rate, *AP_BAND),
        "reset_ktc": folding.sampled_white_rms(folding.ktc(ci, kelvin), rate, *AP_BAND) / gain,
        "hold_ktc": folding.sampled_white_rms(folding.ktc(hold * ci / (hold + ci), kelvin), rate, *AP_BAND) / gain,
        "vrst": folding.band_rms(vrst_f, vrst_psd, 0.0, rate, *AP_BAND) / gain,
        "buffer": folding.band_rms(buffer_f, buffer_psd, 0.0, rate, *AP_BAND) / gain,
    }
    total = float(np.sqrt(sum(value ** 2 for value in parts.values())))
    sampled_share = (LFP_BAND[1] - LFP_BAND[0]) / (AP_BAND[1] - AP_BAND[0])
    lfp = float(np.sqrt(folding.band_rms(frequency, input_psd, window, rate, *LFP_BAND) ** 2
                        + sum(value ** 2 for key, value in parts.items() if key != "pixel_wire_sink") * sampled_share))
    return total, lfp, parts, gain


def input_spectrum(mode, grid, frequency, current_psd, vrst_f, vrst_psd, buffer_f, buffer_psd, gm, capacitance, kelvin,
                   ci=None, hold=None):
    """One-sided PSD (V^2/Hz) of the sampled output of one mode, referred to the input, on grid (below half
    the sample rate). Its integral over a band gives the band figures of mode_figures."""
    timing = MODES[mode]
    window, rate = timing["integration_s"], timing["rate_hz"]
    ci = capacitance * timing["ci_share"] if ci is None else ci
    hold = timing["hold_f"] if hold is None else hold
    gain = gm * window / ci
    sampled_white = (folding.ktc(ci, kelvin) + folding.ktc(hold * ci / (hold + ci), kelvin)) / (rate / 2)
    voltages = folding.folded_psd(vrst_f, vrst_psd, 0.0, rate, grid) + folding.folded_psd(buffer_f, buffer_psd, 0.0, rate, grid)
    return folding.folded_psd(frequency, current_psd / gm ** 2, window, rate, grid) + (voltages + sampled_white) / gain ** 2


class NoiseRun(NamedTuple):
    frequency: np.ndarray
    current_psd: np.ndarray
    vrst_f: np.ndarray
    vrst_psd: np.ndarray
    buffer_f: np.ndarray
    buffer_psd: np.ndarray
    gm: float
    capacitance: float


def simulate(header, netlist, folder):
    """The noise deck at the corner, read back as the INT noise current, the VRST and buffer spectra and the
    in-band load."""
    body = (ROOT / "benches/noise.sp").read_text().split("\n", 1)[1]
    written = ("integrator.dat", "vrst.dat", "buffer.dat", "signal.dat", "impedance.dat")
    spice.run(folder, "noise_run", spice.deck_text("noise of one pixel in its integrate state", header, netlist, body,
                                                  CONTROL.format(folder=folder, **SWEEP)), written)
    frequency, output_psd = spectrum(folder / "integrator.dat")
    vrst_f, vrst_psd = spectrum(folder / "vrst.dat")
    buffer_f, buffer_psd = spectrum(folder / "buffer.dat")
    signal_f, signal = response(folder / "signal.dat")
    impedance_f, impedance = response(folder / "impedance.dat")
    if not np.array_equal(signal_f, impedance_f):
        raise RuntimeError("the two AC sweeps do not share one frequency grid")
    current_psd = integrator_current(frequency, output_psd, at_frequency(impedance_f, impedance, frequency))
    gm, capacitance = in_band_load(signal, impedance, impedance_f)
    return NoiseRun(frequency, current_psd, vrst_f, vrst_psd, buffer_f, buffer_psd, gm, capacitance)


def main():
    header, netlist, folder = spice.corner_files()
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    try:
        run = simulate(header, netlist, folder)
    except RuntimeError as error:
        sys.exit(str(error))
    gm, capacitance = run.gm, run.capacitance

    print("note: figures are .noise estimates folded by the model; they exclude the electrode's own thermal noise")
    print(f"signal_gm_us = {gm * 1e6:.4g}")
    print(f"ci_record_pf = {capacitance * 1e12:.4g}")
    figures = {}
    for mode in ("record", "fast"):
        total, lfp, parts, gain = mode_figures(mode, *run, kelvin)
        figures[mode] = (total, lfp)
        print(f"{mode}_int_gain = {gain:.4g}")
        for name, value in parts.items():
            print(f"{mode}_{name}_uvrms = {value * 1e6:.4g}")
    print(f"record_ap_uvrms = {figures['record'][0] * 1e6:.4g}")
    print(f"fast_ap_uvrms = {figures['fast'][0] * 1e6:.4g}")
    print(f"record_lfp_uvrms = {figures['record'][1] * 1e6:.4g}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
