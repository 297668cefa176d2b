import difflib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

MUTANTS = [
    ("thd_amplitude_doubled", "the THD input amplitude is doubled", "model/column.py",
     'found["gate_share"] * THD_VPP / 2, record', 'found["gate_share"] * THD_VPP, record'),
    ("thd_without_gate_share", "the gate share is dropped from the THD input", "model/column.py",
     'found["gate_share"] * THD_VPP / 2, record', 'THD_VPP / 2, record'),
    ("gm_sign_flipped", "gm_s takes the pixel slope with its sign flipped", "model/column.py",
     '"gm_s": -float(pixel.deriv()(0.0)),', '"gm_s": float(pixel.deriv()(0.0)),'),
    ("hold_whole_sampling", "hold_f is taken as the whole sampling capacitance", "model/column.py",
     'capacitance(folder / f"{mode}_sample.dat") - open_f', 'capacitance(folder / f"{mode}_sample.dat")'),
    ("spread_step_halved", "the spread sweep's gate step is halved", "model/column.py",
     "/ (gate[2] - gate[0])", "/ ((gate[2] - gate[0]) / 2)"),
    ("lfp_band_wrong", "the LFP band ends at 100 Hz", "model/noise.py",
     "LFP_BAND = (1.0, 1000.0)", "LFP_BAND = (1.0, 100.0)"),
    ("sampled_share_wrong", "the white sampled parts take their share of the whole rate, not half", "model/noise.py",
     "sampled = 1 / (rate / 2) / gain ** 2", "sampled = 1 / rate / gain ** 2"),
    ("tone_without_window", "sampled_tone takes the current at the window start, not its average", "model/column.py",
     "charge = np.trapezoid(current(gate), offsets, axis=1)", "charge = current(gate[:, 0]) * window"),
    ("gain_error_small_signal", "gain_error_db compares the small-signal gain", "model/column.py",
     'return agreement_db(figures["step_gain_db"], transistor_db)', 'return agreement_db(figures["record_gain_db"], transistor_db)'),
    ("far_worst_min", "the far-channel worst pick takes the weakest slot", "model/far_channel.py",
     "return max(levels.values())", "return min(levels.values())"),
    ("buffer_gain_divides", "the small-signal gain divides by the buffer gain", "model/column.py",
     "window / capacitance_f * buffer_gain", "window / capacitance_f / buffer_gain"),
    ("memory_over_open", "the hold memory is referred to the open capacitance", "model/column.py",
     "return (sample_f - open_f) / sample_f", "return (sample_f - open_f) / open_f"),
    ("held_swapped", "held() keeps the new value's share of the old level", "model/column.py",
     "level = share * level + (1 - share) * value", "level = share * value + (1 - share) * level"),
    ("integrated_half", "integrated() charges twice the capacitance", "model/column.py",
     "return current * window / capacitance_f", "return current * window / (2 * capacitance_f)"),
    ("step_gate_rises", "the step gain drives the gate up instead of down", "model/column.py",
     "stepped = integrated(current(-share_gate * step)", "stepped = integrated(current(share_gate * step)"),
    ("thd_power_decibels", "THD takes 10 log of an amplitude ratio", "model/column.py",
     "return 20 * np.log10(distortion / fundamental)", "return 10 * np.log10(distortion / fundamental)"),
    ("fast_delta_signed", "the fast delta loses its magnitude", "model/column.py",
     'figures["fast_delta_db"] = abs(figures["fast_gain_db"] - figures["record_gain_db"])',
     'figures["fast_delta_db"] = figures["fast_gain_db"] - figures["record_gain_db"]'),
    ("spread_one_sigma", "the channel spread counts one sigma, not three", "model/column.py",
     '20 * np.log10(1 + 3 * found["gm_spread"])', '20 * np.log10(1 + found["gm_spread"])'),
    ("buffer_gain_offset", "buffer_gain takes the buffer's output at zero, not its slope", "model/column.py",
     '"buffer_gain": float(buffer.deriv()(0.0)),', '"buffer_gain": float(buffer(0.0)),'),
    ("ci_from_open", "the INT capacitance is read from the open table", "model/column.py",
     'found[f"{mode}_ci_f"] = capacitance(folder / f"{mode}_integrate.dat")',
     'found[f"{mode}_ci_f"] = capacitance(folder / f"{mode}_open.dat")'),
    ("capacitance_half_omega", "capacitance() divides by pi f, not 2 pi f", "model/column.py",
     "    return admittance.imag / (2 * np.pi * frequency)\n\n\ndef buffer_transfer",
     "    return admittance.imag / (np.pi * frequency)\n\n\ndef buffer_transfer"),
    ("current_referred_by_gm", "the INT current is referred by gm, not gm squared", "model/noise.py",
     "run.current_psd / run.gm ** 2, window", "run.current_psd / run.gm, window"),
    ("hold_ktc_not_series", "the hold kT/C takes the hold capacitor alone", "model/noise.py",
     "folding.ktc(hold * ci / (hold + ci), kelvin)", "folding.ktc(hold, kelvin)"),
    ("buffer_without_gain", "the buffer noise is referred without the buffer gain", "model/noise.py",
     "output_gain = gain * buffer_gain", "output_gain = gain"),
    ("hold_response_sign", "the hold response's memory term has its sign flipped", "model/noise.py",
     "(1 - 2 * memory * np.cos(phase) + memory ** 2)", "(1 + 2 * memory * np.cos(phase) + memory ** 2)"),
    ("fast_ci_halved", "fast mode takes half the record INT capacitance", "model/noise.py",
     "ci = run.capacitance if mode == \"record\" else run.fast_capacitance",
     "ci = run.capacitance if mode == \"record\" else run.capacitance / 2"),
    ("sinc_not_squared", "the window weight is the sinc, not its square", "model/folding.py",
     "return np.sinc(np.asarray(frequency) * window) ** 2", "return np.sinc(np.asarray(frequency) * window)"),
    ("response_low_pass", "the input high-pass of the frequency response is a low-pass", "model/column.py",
     "highpass = ratio / np.sqrt(1 + ratio ** 2)", "highpass = 1 / np.sqrt(1 + ratio ** 2)"),
    ("highpass_from_bottom", "the high-pass corner is referred to the sweep's lowest point", "model/column.py",
     "level = share / share[-1]", "level = share / share[0]"),
]



def patch_text(text, path, old, new):
    """A unified diff that changes exactly one line of path, under its deliberate-bug line."""
    source = (ROOT / path).read_text()
    if source.count(old) != 1:
        raise SystemExit(f"{path} holds {source.count(old)} copies of {old!r}, not one")
    mutated = source.replace(old, new)
    changed = [line for line in difflib.ndiff(source.splitlines(), mutated.splitlines()) if line[:1] in "+-"]
    if len(changed) != 2:
        raise SystemExit(f"the change {old!r} in {path} is not a single line")
    diff = difflib.unified_diff(source.splitlines(True), mutated.splitlines(True), f"a/{path}", f"b/{path}")
    return (f"Deliberate test bug: {text}. Applied to a copy of the tree by tests/mutants.py, never to the product.\n"
            f"Written by tests/make_mutants.py.\n" + "".join(diff))


def main():
    folder = ROOT / "tests/cases/mutants"
    texts = {f"{number:02d}_{name}.patch": patch_text(text, path, old, new)
             for number, (name, text, path, old, new) in enumerate(MUTANTS, start=1)}
    for stale in folder.glob("*.patch"):
        stale.unlink()
    for name, text in texts.items():
        (folder / name).write_text(text)
    print(f"{len(texts)} mutants written to {folder}")


if __name__ == "__main__":
    main()
