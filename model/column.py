import json
import os
import re
import sys
from pathlib import Path

import numpy as np

from model import crosstalk, noise, spice
from model.timing import CHANNELS, HALF_PERIOD_S, MODES

STEP_V = 5e-3
THD_VPP = 5e-3
THD_TONE_HZ = 1e3
THD_PERIODS = 25
HARMONICS = range(2, 6)
PROBE_HZ = 1e4
SPREAD_SEED = 11
SPREAD_PIXELS = 16
CROSSTALK_FIGURES = ("reset_tau_s", "wire_db", "cascode_gate_db", "vrst_db", "shared_db", "sink_gate_db", "next_db",
                     "previous_db", "worst_db")
POWER_GROUPS = ("pixel_w", "bias_pixel_rail_w", "bias_base_rail_w", "buffers_w")
FIT_DEGREE = 4
SAMPLES_BEFORE_STEP = 2
SAMPLES_AFTER_STEP = 1
SPECTRUM_LOW_HZ = 0.5
SPECTRUM_POINTS = 300
RESPONSE_POINTS = {"1k25": 1.25e3, "7k5": 7.5e3}


# READERS

def sweep(path, width):
    """The swept value and the first vector of a DC sweep's wrdata table."""
    data = noise.read_table(path, width)
    if len(data) < FIT_DEGREE + 2 or np.any(np.diff(data[:, 0]) <= 0):
        raise RuntimeError(f"{path} is not a rising sweep of enough points")
    return data[:, 0], data[:, 1]


def pixel_transfer(path):
    """Gate offset from VB (V) and current into INT (A) of the selected pixel, from its DC sweep."""
    return sweep(path, 2)


def gate_share(path):
    """Gate voltage per volt at the electrode node, at the probe frequency of the input AC run."""
    share = noise.point_ratio(path, "electrode node")
    if not 0.5 < share.real < 1.0:
        raise RuntimeError(f"{path}: gate share {share:.4g} is not a capacitive divider")
    return abs(share)


def highpass_corner(path):
    """Frequency (Hz) where the gate's share of the electrode signal falls 3 dB under its value at the
    sweep's top, from the low-frequency AC sweep."""
    data = noise.read_table(path, 6)
    frequency = data[:, 0]
    if len(frequency) < 3 or np.any(np.diff(frequency) <= 0):
        raise RuntimeError(f"{path} is not a rising sweep")
    electrode = np.hypot(data[:, 4], data[:, 5])
    if np.any(electrode == 0):
        raise RuntimeError(f"{path}: the electrode node carries no signal")
    share = np.hypot(data[:, 1], data[:, 2]) / electrode
    level = share / share[-1]
    below = np.flatnonzero(level < 1 / np.sqrt(2))
    if len(below) == 0 or below[0] != 0:
        raise RuntimeError(f"{path}: the sweep does not start under the high-pass corner")
    if not np.array_equal(below, np.arange(len(below))) or len(below) == len(level):
        raise RuntimeError(f"{path}: the share does not rise through its corner once")
    last = below[-1]
    decibels = 20 * np.log10(level[last:last + 2])
    return float(np.exp(np.interp(-10 * np.log10(2), decibels, np.log(frequency[last:last + 2]))))


def capacitance(path, frequency=PROBE_HZ):
    """Capacitance on INT from one AC point of v(INT, VRST) for a 1 A probe current."""
    data = noise.read_table(path, 3)
    if abs(data[0, 0] - frequency) > 1e-6 * frequency:
        raise RuntimeError(f"{path} is at {data[0, 0]:.4g} Hz, not {frequency:.4g} Hz")
    admittance = 1 / complex(data[0, 1], data[0, 2])
    if admittance.imag <= 0:
        raise RuntimeError(f"{path}: INT does not look capacitive ({admittance:.4g} S)")
    return admittance.imag / (2 * np.pi * frequency)


def buffer_transfer(path):
    """Input offset from VRST and output voltage of the hold buffer, from its DC sweep."""
    return sweep(path, 4)


def supply_power(path):
    """Static power of each block group (W) from the integrator deck's operating point."""
    path = Path(path)
    if not path.exists():
        raise RuntimeError(f"{path} is missing: the simulation did not write it")
    found = dict(re.findall(r"^(\w+)\s*=\s*(\S+)\s*$", path.read_text(), re.MULTILINE))
    power = {}
    for name in POWER_GROUPS:
        try:
            power[name] = float(found[name])
        except (KeyError, ValueError):
            raise RuntimeError(f"{path} has no number for {name}") from None
        if not 0 < power[name] < 1e-3:
            raise RuntimeError(f"{path}: {name} = {power[name]:.4g} W is not a block's static power")
    return power


def spread_transconductance(path, pixels=SPREAD_PIXELS):
    """Transconductance of each pixel from the three-point gate sweep of the mismatch run."""
    data = noise.read_table(path, 2 * pixels)
    if data.shape[0] != 3:
        raise RuntimeError(f"{path} has {data.shape[0]} sweep points, not 3")
    gate = data[:, 0]
    currents = data[:, 1::2]
    return np.abs(currents[2] - currents[0]) / (gate[2] - gate[0])


# EQUATIONS

def fit(x, y, degree=FIT_DEGREE):
    """Polynomial of a measured transfer around its origin."""
    return np.polynomial.Polynomial.fit(x, y, degree).convert()


def memory(open_f, sample_f):
    """Share of a hold capacitor's previous value that stays after it joins the floating INT."""
    if not 0 < open_f < sample_f:
        raise RuntimeError(f"the hold capacitor adds nothing to INT ({open_f:.4g} F open, {sample_f:.4g} F sampling)")
    return (sample_f - open_f) / sample_f


def integrated(current, window, capacitance_f):
    """INT voltage above VRST after a constant current over the window."""
    return current * window / capacitance_f


def held(values, share):
    """Hold voltages above VRST after each sample of a sequence of INT values, from the reset level."""
    level, levels = 0.0, []
    for value in values:
        level = share * level + (1 - share) * value
        levels.append(level)
    return np.array(levels)


def step_gain(current, buffer, share_gate, window, capacitance_f, share, step=STEP_V,
              before=SAMPLES_BEFORE_STEP, after=SAMPLES_AFTER_STEP):
    """Gain of the record deck's reading: the output after two samples from reset against the output after
    one more sample of the stepped input. The gate falls with the electrode node, as in the column's decks."""
    bias = integrated(current(0.0), window, capacitance_f)
    stepped = integrated(current(-share_gate * step), window, capacitance_f)
    levels = held([bias] * before + [stepped] * after, share)
    return abs(buffer(levels[-1]) - buffer(levels[before - 1])) / step


def small_signal_gain(share_gate, transconductance, window, capacitance_f, buffer_gain):
    """(C1 / (C1 + CG)) gm Ti / Ci times the buffer gain, for a held level that has settled."""
    return share_gate * transconductance * window / capacitance_f * buffer_gain


def frequency_response_db(frequency, found, mode="record"):
    """Small-signal gain (dB) of the sampled output against input frequency (Hz): the settled gain with
    the input's first-order high-pass, the window's sinc and the hold memory, which acts as a first-order
    filter at the sample rate. Sampling makes that filter periodic in the rate, so a tone above half the
    rate reads as its alias."""
    timing = MODES[mode]
    frequency = np.asarray(frequency, float)
    if np.any(frequency <= 0):
        raise RuntimeError("a frequency response needs positive frequencies")
    ratio = frequency / found["highpass_hz"]
    highpass = ratio / np.sqrt(1 + ratio ** 2)
    window = np.abs(np.sinc(frequency * timing["integration_s"]))
    hold = np.sqrt(noise.hold_response(frequency, found[f"{mode}_memory"], timing["rate_hz"]))
    settled = small_signal_gain(found["gate_share"], found["gm_s"], timing["integration_s"], found[f"{mode}_ci_f"],
                                found["buffer_gain"])
    return 20 * np.log10(settled * highpass * window * hold)


def sampled_tone(current, buffer, amplitude, window, capacitance_f, share, rate, tone=THD_TONE_HZ,
                 periods=THD_PERIODS, points=64):
    """Held output of a gate tone, each sample the window's average of the pixel's measured transfer."""
    count = int(round(periods * rate / tone))
    starts = np.arange(count) / rate
    offsets = np.linspace(0, window, points)
    gate = amplitude * np.sin(2 * np.pi * tone * (starts[:, None] + offsets[None, :]))
    charge = np.trapezoid(current(gate), offsets, axis=1)
    levels = held(charge / capacitance_f, share)
    return buffer(levels)


def harmonic_distortion_db(samples, periods=THD_PERIODS, harmonics=HARMONICS):
    """THD of a coherent record that holds a whole number of tone periods."""
    samples = np.asarray(samples, float)
    spectrum = np.abs(np.fft.rfft(samples - samples.mean()))
    if max(harmonics) * periods >= len(spectrum):
        raise RuntimeError("the record is too short for the harmonics asked")
    fundamental = spectrum[periods]
    if fundamental <= 0:
        raise RuntimeError("the record holds no tone")
    distortion = np.sqrt(sum(spectrum[k * periods] ** 2 for k in harmonics))
    return 20 * np.log10(distortion / fundamental)


def agreement_db(model_db, transistor_db):
    """Magnitude of the model's gain minus the transistors' gain."""
    return abs(model_db - transistor_db)


def gain_error_db(figures, transistor_db):
    """The model's step gain against the record deck's, because both read one step after two samples."""
    return agreement_db(figures["step_gain_db"], transistor_db)


def spread(values):
    """Relative sigma of a set of samples."""
    values = np.asarray(values, float)
    if len(values) < 2 or np.any(values <= 0):
        raise RuntimeError("a spread needs at least two positive samples")
    return float(np.std(values, ddof=1) / np.mean(values))


def mismatch_header(text, seed=SPREAD_SEED):
    """The corner header with its MOS sections swapped for their mismatch sections and a fixed seed."""
    swapped, count = re.subn(r"^(\.lib\s+\S+cornerMOS(?:lv|hv)\.lib\s+mos_[a-z]+)\s*$", r"\1_mismatch", text,
                             flags=re.MULTILINE | re.IGNORECASE)
    if count != 2:
        raise RuntimeError(f"the corner header has {count} MOS sections, not 2")
    swapped, count = re.subn(r"\bseed=\d+", f"seed={seed}", swapped)
    if count != 1:
        raise RuntimeError("the corner header sets no seed")
    return swapped


# BLOCK SIMULATIONS

def fast_variant(text):
    """The integrator deck in fast mode: its fast parameter set and its record tables renamed."""
    if text.count(".param fast=0\n") != 1 or text.count("wrdata record_") != 3:
        raise RuntimeError("the integrator deck has no single fast parameter or not three record tables")
    return text.replace(".param fast=0\n", ".param fast=1\n").replace("wrdata record_", "wrdata fast_")


def simulate_blocks(header, netlist, folder):
    """The block decks at the corner. Each mode of the integrator deck starts from its own operating point,
    because an operating point reached from the other mode's switch states failed at ss_cold."""
    integrator = spice.bench_text("benches/model/integrator.sp", header, netlist)
    states = ("integrate", "open", "sample")
    spice.run(folder, "model_pixel", spice.bench_text("benches/model/pixel.sp", header, netlist),
              ("pixel_transfer.dat", "pixel_input.dat", "pixel_highpass.dat"))
    spice.run(folder, "model_integrator", integrator,
              tuple(f"record_{state}.dat" for state in states) + ("buffer_transfer.dat", "supply_power.txt"))
    spice.run(folder, "model_integrator_fast", fast_variant(integrator), tuple(f"fast_{state}.dat" for state in states))
    spread_header = folder / "spread_header.spice"
    spread_header.write_text(mismatch_header(Path(header).read_text()))
    spice.run(folder, "model_spread", spice.bench_text("benches/model/spread.sp", spread_header, netlist), ("spread.dat",))


def transistor_gain(header, netlist, folder):
    """Record gain of the whole column of transistors from the record deck's 5 mV step."""
    log = spice.run(folder, "model_record", spice.bench_text("benches/model/record.sp", header, netlist))
    match = re.search(r"^record_db\s*=\s*(\S+)", log, re.MULTILINE)
    if not match:
        raise RuntimeError("the record deck printed no record_db")
    return float(match.group(1))


# MODEL

def parameters(folder):
    gate, current = pixel_transfer(folder / "pixel_transfer.dat")
    buffer_in, buffer_out = buffer_transfer(folder / "buffer_transfer.dat")
    pixel, buffer = fit(gate, current), fit(buffer_in, buffer_out)
    found = {
        "gate_share": gate_share(folder / "pixel_input.dat"),
        "highpass_hz": highpass_corner(folder / "pixel_highpass.dat"),
        "gm_s": -float(pixel.deriv()(0.0)),
        "buffer_gain": float(buffer.deriv()(0.0)),
        "pixel_polynomial": list(pixel.coef),
        "buffer_polynomial": list(buffer.coef),
        "gm_spread": spread(spread_transconductance(folder / "spread.dat")),
        "power_w": supply_power(folder / "supply_power.txt"),
    }
    for mode in MODES:
        open_f = capacitance(folder / f"{mode}_open.dat")
        found[f"{mode}_ci_f"] = capacitance(folder / f"{mode}_integrate.dat")
        found[f"{mode}_memory"] = memory(open_f, capacitance(folder / f"{mode}_sample.dat"))
        found[f"{mode}_hold_f"] = capacitance(folder / f"{mode}_sample.dat") - open_f
    return found


def gains(found):
    pixel = np.polynomial.Polynomial(found["pixel_polynomial"])
    buffer = np.polynomial.Polynomial(found["buffer_polynomial"])
    figures = {}
    for mode, timing in MODES.items():
        figures[f"{mode}_gain_db"] = 20 * np.log10(small_signal_gain(
            found["gate_share"], found["gm_s"], timing["integration_s"], found[f"{mode}_ci_f"], found["buffer_gain"]))
    figures["fast_delta_db"] = abs(figures["fast_gain_db"] - figures["record_gain_db"])
    record = MODES["record"]
    figures["step_gain_db"] = 20 * np.log10(step_gain(
        pixel, buffer, found["gate_share"], record["integration_s"], found["record_ci_f"], found["record_memory"]))
    tone = sampled_tone(pixel, buffer, found["gate_share"] * THD_VPP / 2, record["integration_s"], found["record_ci_f"],
                        found["record_memory"], record["rate_hz"])
    figures["thd_db"] = harmonic_distortion_db(tone)
    figures["channel_spread_db"] = 20 * np.log10(1 + 3 * found["gm_spread"])
    for name, frequency in RESPONSE_POINTS.items():
        figures[f"record_response_{name}_db"] = float(frequency_response_db(frequency, found))
    return figures


def measured_noise(found, mode):
    """The block measurements that the noise parts of one mode are referred through."""
    return {"ci": found[f"{mode}_ci_f"], "hold": found[f"{mode}_hold_f"], "buffer_gain": found["buffer_gain"],
            "memory": found[f"{mode}_memory"]}


def main():
    try:
        header, netlist, folder = spice.corner_files()
        kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
        simulate_blocks(header, netlist, folder)
        found = parameters(folder)
        figures = gains(found)
        data = noise.simulate(header, netlist, folder)
        residues = crosstalk.residues(header, netlist, folder)
        measured = transistor_gain(header, netlist, folder)
    except (RuntimeError, KeyError, ValueError) as error:
        sys.exit(f"model: {error}")

    print("note: model figures from block simulations of the schematic with the extracted core at this corner")
    print(f"gate_share = {found['gate_share']:.4f}")
    print(f"highpass_hz = {found['highpass_hz']:.4g}")
    print(f"gm_us = {found['gm_s'] * 1e6:.4g}")
    print(f"gm_spread = {found['gm_spread']:.4g}")
    print(f"channel_spread_db = {figures['channel_spread_db']:.4g}")
    print(f"buffer_gain = {found['buffer_gain']:.4f}")
    for mode in MODES:
        print(f"{mode}_ci_pf = {found[f'{mode}_ci_f'] * 1e12:.4g}")
        print(f"{mode}_memory = {found[f'{mode}_memory']:.4f}")
    print(f"ci_ratio = {found['record_ci_f'] / found['fast_ci_f']:.4f}")
    print(f"hold_pf = {found['record_hold_f'] * 1e12:.4g}")
    power = found["power_w"]
    print(f"pixels_power_uw = {CHANNELS * power['pixel_w'] * 1e6:.4g}")
    print(f"bias_power_uw = {(power['bias_pixel_rail_w'] + power['bias_base_rail_w']) * 1e6:.4g}")
    print(f"buffers_power_uw = {power['buffers_w'] * 1e6:.4g}")
    for name in ("record_gain_db", "fast_gain_db", "fast_delta_db", "step_gain_db", "thd_db",
                 *(f"record_response_{point}_db" for point in RESPONSE_POINTS)):
        print(f"{name} = {figures[name]:.4g}")

    noise_figures = {}
    for mode in MODES:
        total, lfp, parts, _ = noise.mode_figures(mode, data, kelvin, **measured_noise(found, mode))
        noise_figures[mode] = {"total": total, "lfp": lfp, "parts": parts}
        for name, value in parts.items():
            print(f"{mode}_{name}_uvrms = {value * 1e6:.4g}")
        print(f"{mode}_noise_uvrms = {total * 1e6:.4g}")
    print(f"lfp_noise_uvrms = {noise_figures['record']['lfp'] * 1e6:.4g}")

    for name in CROSSTALK_FIGURES:
        print(f"crosstalk_{name} = {residues[name]:.4g}")

    print(f"transistor_gain_db = {measured:.4g}")
    print(f"gain_error_db = {gain_error_db(figures, measured):.4g}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    spectra = {}
    for mode, timing in MODES.items():
        grid = np.geomspace(SPECTRUM_LOW_HZ, 0.999 * timing["rate_hz"] / 2, SPECTRUM_POINTS)
        spectra[mode] = {"frequency_hz": list(grid), "psd_v2_per_hz": list(noise.input_spectrum(
            mode, grid, data, kelvin, **measured_noise(found, mode)))}
    (folder / "model_parameters.json").write_text(json.dumps(
        {"corner": os.environ.get("SIGNOFF_CORNER", ""), "parameters": found, "figures": figures,
         "transistor_gain_db": measured, "noise": noise_figures, "spectra": spectra, "crosstalk": residues}, indent=1, default=float))


if __name__ == "__main__":
    main()
