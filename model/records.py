import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from scipy import signal  # noqa: E402

from model import column  # noqa: E402
from model.noise import AP_BAND, LFP_BAND  # noqa: E402
from model.timing import MODES  # noqa: E402

RECORD_S = 1.0
RECORDS = 10
SEED = 7
FULL_SCALE_VPP = 10e-3
SWEEP_POINTS = 81
TONE_VPP = (1e-3, 2e-3, 5e-3, 10e-3)
PLOTTED = ("tt", "ss_hot")
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
BEGIN = "<!-- records: written by model/records.py -->"
END = "<!-- end of records -->"
TABLE_ROWS = (
    ("record-mode noise, 300 Hz to 7.5 kHz (uVrms)", "record_ap_uvrms"),
    ("record-mode noise, 1 Hz to 1 kHz (uVrms)", "record_lfp_uvrms"),
    ("fast-mode noise, 300 Hz to 7.5 kHz (uVrms)", "fast_ap_uvrms"),
    ("fast-mode noise, 1 Hz to 1 kHz (uVrms)", "fast_lfp_uvrms"),
    ("record-mode gain over full scale (dB)", "record_full_scale_gain_db"),
    ("full-scale nonlinearity, record mode (%)", "record_nonlinearity_pct"),
    ("THD at 1 mVpp (dB)", "thd_1mvpp_db"),
    ("THD at 2 mVpp (dB)", "thd_2mvpp_db"),
    ("THD at 5 mVpp (dB)", "thd_5mvpp_db"),
    ("THD at 10 mVpp (dB)", "thd_10mvpp_db"),
)
KEYS = ("parameters", "figures", "spectra", "transistor_gain_db")


def load(path):
    """The model parameters that the model bench wrote for one corner."""
    path = Path(path)
    if not path.exists():
        raise RuntimeError(f"{path} is missing: run the model bench at this corner first")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RuntimeError(f"{path} is not JSON: {error}") from None
    missing = [key for key in KEYS if key not in data]
    if missing:
        raise RuntimeError(f"{path} lacks {', '.join(missing)}")
    return data


def shaped_noise(frequency, psd, rate, seconds, generator):
    """Gaussian samples whose one-sided PSD follows psd (V^2/Hz), shaped in the frequency domain."""
    count = int(round(seconds * rate))
    bins = np.fft.rfftfreq(count, 1 / rate)
    density = np.exp(np.interp(np.log(np.maximum(bins, frequency[0])), np.log(frequency), np.log(psd)))
    density[0] = 0.0
    spectrum = generator.standard_normal(len(bins)) + 1j * generator.standard_normal(len(bins))
    return np.fft.irfft(spectrum * np.sqrt(density * rate * count / 4), count)


def band_rms(samples, rate, low, high):
    """RMS of a record between low and high (Hz), from its periodogram."""
    samples = np.asarray(samples, float)
    if not 0 <= low < high <= rate / 2:
        raise ValueError(f"the band {low}..{high} Hz must lie inside 0..{rate / 2} Hz")
    bins = np.fft.rfftfreq(len(samples), 1 / rate)
    power = 2 * np.abs(np.fft.rfft(samples)) ** 2 / (len(samples) * rate)
    inside = (bins >= low) & (bins <= high)
    return float(np.sqrt(np.sum(power[inside]) * rate / len(samples)))


def linearity(parameters, mode="record", full_scale=FULL_SCALE_VPP, points=SWEEP_POINTS):
    """Settled output over the full-scale input, its straight-line gain and its worst deviation from that
    line as a share of the output span."""
    pixel = np.polynomial.Polynomial(parameters["pixel_polynomial"])
    buffer = np.polynomial.Polynomial(parameters["buffer_polynomial"])
    window = MODES[mode]["integration_s"]
    inputs = np.linspace(-full_scale / 2, full_scale / 2, points)
    outputs = buffer(column.integrated(pixel(-parameters["gate_share"] * inputs), window, parameters[f"{mode}_ci_f"]))
    slope, offset = np.polyfit(inputs, outputs, 1)
    deviation = np.max(np.abs(outputs - (slope * inputs + offset)))
    return inputs, outputs, 20 * np.log10(abs(slope)), deviation / abs(outputs[-1] - outputs[0])


def distortion(parameters, amplitudes=TONE_VPP):
    """THD of a sampled tone in record mode at each peak-to-peak input."""
    pixel = np.polynomial.Polynomial(parameters["pixel_polynomial"])
    buffer = np.polynomial.Polynomial(parameters["buffer_polynomial"])
    record = MODES["record"]
    return [column.harmonic_distortion_db(column.sampled_tone(
        pixel, buffer, parameters["gate_share"] * vpp / 2, record["integration_s"], parameters["record_ci_f"],
        parameters["record_memory"], record["rate_hz"])) for vpp in amplitudes]


def corner_records(data, seed=SEED, records=RECORDS):
    """Figures of the long records of one corner, and its first record-mode noise record. The band figures
    are the RMS over several one-second records with their lowest and highest single record, because a
    one-second record holds only ten bins below 10 Hz, where most of the 1 Hz to 1 kHz noise lies."""
    generator = np.random.default_rng(seed)
    figures, kept = {}, {}
    for mode, timing in MODES.items():
        spectrum = data["spectra"][mode]
        frequency, psd = np.array(spectrum["frequency_hz"]), np.array(spectrum["psd_v2_per_hz"])
        runs = [shaped_noise(frequency, psd, timing["rate_hz"], RECORD_S, generator) for _ in range(records)]
        for band, edges in (("ap", AP_BAND), ("lfp", LFP_BAND)):
            levels = np.array([band_rms(samples, timing["rate_hz"], *edges) for samples in runs]) * 1e6
            figures[f"{mode}_{band}_uvrms"] = float(np.sqrt(np.mean(levels ** 2)))
            figures[f"{mode}_{band}_lowest_uvrms"] = float(levels.min())
            figures[f"{mode}_{band}_highest_uvrms"] = float(levels.max())
        kept[mode] = (runs[0], frequency, psd)
    for mode in MODES:
        _, _, gain_db, nonlinearity = linearity(data["parameters"], mode)
        figures[f"{mode}_full_scale_gain_db"] = gain_db
        figures[f"{mode}_nonlinearity_pct"] = 100 * nonlinearity
    for vpp, level in zip(TONE_VPP, distortion(data["parameters"])):
        figures[f"thd_{vpp * 1e3:g}mvpp_db"] = level
    return figures, kept


def plot(records, picture):
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    rate = MODES["record"]["rate_hz"]
    for corner, (figures, kept) in records.items():
        samples, frequency, psd = kept["record"]
        bins, measured = signal.welch(samples, rate, nperseg=4000)
        line, = axis.loglog(bins[1:], np.sqrt(measured[1:]) * 1e9, linewidth=0.6, alpha=0.6)
        axis.loglog(frequency, np.sqrt(psd) * 1e9, color=line.get_color(),
                    label=f"{corner}: {figures['record_ap_uvrms']:.1f} uVrms in 300 Hz-7.5 kHz, "
                          f"{figures['record_lfp_uvrms']:.1f} in 1 Hz-1 kHz (RMS of {RECORDS} records)")
    for edge in (*AP_BAND, LFP_BAND[1]):
        axis.axvline(edge, color="0.8", linewidth=0.5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise (nV/sqrt(Hz))")
    axis.set_title("Record mode, one 1 s record at 40 kS/s and the model spectrum (make records)", fontsize=9)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(picture, dpi=90)


def datasheet_table(records):
    """The records' figures by corner, as the datasheet's table rows."""
    lines = [f"| figure | {' | '.join(CORNERS)} |", "|---" * (len(CORNERS) + 1) + "|"]
    for label, name in TABLE_ROWS:
        cells = [f"{records[corner][0][name]:.3g}" if corner in records else "failed" for corner in CORNERS]
        lines.append(f"| {label} | {' | '.join(cells)} |")
    return "\n".join(lines)


def write_table(datasheet, text):
    datasheet = Path(datasheet)
    page = datasheet.read_text()
    start, end = page.find(BEGIN), page.find(END)
    if start < 0 or end < start or page.count(BEGIN) != 1:
        raise RuntimeError(f"{datasheet} must hold the records markers exactly once")
    datasheet.write_text(page[:start] + f"{BEGIN}\n{text}\n" + page[end:])


def main(source, target, picture, datasheet=None):
    source, target = Path(source), Path(target)
    corners = sorted(path.parent.name for path in source.glob("*/model_parameters.json") if "sample" not in path.parent.name)
    if not corners:
        sys.exit(f"records: no model_parameters.json under {source}; run the model bench first")
    target.mkdir(parents=True, exist_ok=True)
    records, lines = {}, []
    for corner in corners:
        try:
            figures, kept = corner_records(load(source / corner / "model_parameters.json"))
        except (RuntimeError, ValueError, KeyError) as error:
            lines.append(f"{corner}: failed: {error}")
            continue
        records[corner] = (figures, kept)
        lines.extend(f"{corner} {name} = {value:.4g}" for name, value in figures.items())
    (target / "records.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    shown = {corner: records[corner] for corner in PLOTTED if corner in records}
    if shown:
        plot(shown, picture)
    if datasheet:
        write_table(datasheet, datasheet_table(records))
    if len(records) != len(corners):
        sys.exit("records: some corners failed; see records.txt")


if __name__ == "__main__":
    main(*sys.argv[1:5])
