"""Noise bench: .noise of one pixel in its integrate state, folded through the integration and the sampling."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from model import folding
from model.timing import MODES

ROOT = Path(__file__).resolve().parent.parent
AP_BAND = (300.0, 7500.0)
LFP_BAND = (1.0, 1000.0)
PROBE_HZ = 1e3
LOAD_OHMS = 100e3

CONTROL = """
.control
noise v(int,vrst) vsig dec 20 0.1 20meg
setplot noise1
wrdata {folder}/integrator.dat inoise_spectrum onoise_spectrum
noise v(vrst) vsig dec 20 0.1 20meg
setplot noise3
wrdata {folder}/vrst.dat onoise_spectrum
noise v(outq) vsig dec 20 0.1 20meg
setplot noise5
wrdata {folder}/buffer.dat onoise_spectrum
ac lin 1 {probe} {probe}
wrdata {folder}/load.dat v(int,vrst)
.endc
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


def spectrum(path, column=1, columns=1):
    """Frequency and one-sided PSD (V^2/Hz) from a wrdata file of noise densities in V/sqrt(Hz)."""
    data = read_table(path, 2 * columns)
    return data[:, 0], data[:, 2 * column - 1] ** 2


def phasor(path):
    data = read_table(path, 3)
    return complex(data[0, 1], data[0, 2])


def integrator_load(volts, ohms, frequency):
    """Signal transconductance and INT capacitance from v(INT) = gm / (1/R + jwC) per volt at the electrode."""
    inverse = 1 / volts
    if inverse.real <= 0:
        raise RuntimeError(f"the INT response {volts:.4g} per volt is not a transconductance into a resistor")
    gm = 1 / (ohms * inverse.real)
    return gm, inverse.imag * gm / (2 * np.pi * frequency)


def mode_figures(mode, frequency, input_psd, vrst_f, vrst_psd, buffer_f, buffer_psd, gm, capacitance, kelvin):
    """Input-referred band noise of one mode, with its parts, in V rms."""
    timing = MODES[mode]
    window, rate = timing["integration_s"], timing["rate_hz"]
    ci = capacitance * timing["ci_share"]
    gain = gm * window / ci
    hold = MODES[mode]["hold_f"]
    parts = {
        "pixel_wire_sink": folding.band_rms(frequency, input_psd, window, rate, *AP_BAND),
        "reset_ktc": folding.sampled_white_rms(folding.ktc(ci, kelvin), rate, *AP_BAND) / gain,
        "hold_ktc": folding.sampled_white_rms(folding.ktc(hold * ci / (hold + ci), kelvin), rate, *AP_BAND) / gain,
        "vrst": folding.band_rms(vrst_f, vrst_psd, 0.0, rate, *AP_BAND) / gain,
        "buffer": folding.band_rms(buffer_f, buffer_psd, 0.0, rate, *AP_BAND) / gain,
    }
    total = float(np.sqrt(sum(value ** 2 for value in parts.values())))
    lfp = float(np.sqrt(folding.band_rms(frequency, input_psd, window, rate, *LFP_BAND) ** 2
                        + sum(value ** 2 for key, value in parts.items() if key != "pixel_wire_sink")
                        * (LFP_BAND[1] - LFP_BAND[0]) / (AP_BAND[1] - AP_BAND[0])))
    return total, lfp, parts, gain


def deck_text(header, netlist, body, folder):
    """The noise deck. The header comes last, because the last .param wins and the corner's supplies must win."""
    return (f"* noise of one pixel in its integrate state\n.include {netlist}\n{body}\n.include {header}\n"
            + CONTROL.format(folder=folder, probe=PROBE_HZ) + ".end\n")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    deck = folder / "noise_run.sp"
    body = (ROOT / "benches/noise.sp").read_text().split("\n", 1)[1]
    deck.write_text(deck_text(header, netlist, body, folder))
    for old in ("integrator.dat", "vrst.dat", "buffer.dat", "load.dat"):
        (folder / old).unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "noise_ngspice.log").write_text(log)
    if done.returncode != 0:
        sys.exit(f"ngspice failed (exit {done.returncode}); see {folder / 'noise_ngspice.log'}")
    if "Transient op" in log:
        sys.exit(f"the operating point converged only through ngspice's transient fallback; see {folder / 'noise_ngspice.log'}")

    frequency, input_psd = spectrum(folder / "integrator.dat", 1, 2)
    vrst_f, vrst_psd = spectrum(folder / "vrst.dat")
    buffer_f, buffer_psd = spectrum(folder / "buffer.dat")
    gm, capacitance = integrator_load(phasor(folder / "load.dat"), LOAD_OHMS, PROBE_HZ)

    print("note: figures are .noise estimates folded by the model; they exclude the electrode's own thermal noise")
    print(f"signal_gm_us = {gm * 1e6:.4g}")
    print(f"ci_record_pf = {capacitance * 1e12:.4g}")
    figures = {}
    for mode in ("record", "fast"):
        total, lfp, parts, gain = mode_figures(mode, frequency, input_psd, vrst_f, vrst_psd, buffer_f, buffer_psd,
                                               gm, capacitance, kelvin)
        figures[mode] = (total, lfp)
        print(f"{mode}_int_gain = {gain:.4g}")
        for name, value in parts.items():
            print(f"{mode}_{name}_uvrms = {value * 1e6:.4g}")
    print(f"record_ap_uvrms = {figures['record'][0] * 1e6:.4g}")
    print(f"fast_ap_uvrms = {figures['fast'][0] * 1e6:.4g}")
    print(f"record_lfp_uvrms = {figures['record'][1] * 1e6:.4g}")


if __name__ == "__main__":
    main()
