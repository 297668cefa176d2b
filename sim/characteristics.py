import argparse
import csv
import json
import re
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
BEGIN = "<!-- characteristics: written by sim/characteristics.py -->"
END = "<!-- end of characteristics -->"
TRANSISTORS = "schematic, extracted core"

# label, row of values.csv, unit, source
ROWS = [
    ("Record-mode gain, 5 mV step, the sign nearer a bound of 17 to 22 dB", "gain_record", "dB", TRANSISTORS),
    ("Fast-mode gain minus record-mode gain, magnitude, the worse sign", "gain_fast_match", "dB", TRANSISTORS),
    ("Input noise, record mode, 300 Hz to 7.5 kHz", "noise_record", "uVrms", f"{TRANSISTORS}, .noise folded by the model"),
    ("Input noise, fast mode, 300 Hz to 7.5 kHz", "noise_fast", "uVrms", f"{TRANSISTORS}, .noise folded by the model"),
    ("Input noise, record mode, 1 Hz to 1 kHz", "noise_lfp", "uVrms", f"{TRANSISTORS}, .noise folded by the model"),
    ("Crosstalk into the next or previous channel", "crosstalk", "dB", TRANSISTORS),
    ("Far-channel residual of a 500 Hz tone, held values", "far_channel", "dB", "schematic block bench"),
    ("Far-channel residual of a 7.5 kHz tone, held values", "far_channel_tone", "dB", "schematic block bench"),
    ("Pixel high-pass corner", "hp_corner", "Hz", TRANSISTORS),
    ("Record-mode power with the routed sequencer, dump current not credited", "power", "uW", f"{TRANSISTORS} and OpenSTA"),
    ("Worst follower phase margin", "buffer_stability", "deg", TRANSISTORS),
    ("OUT_INT error at the falling edge of STROBE", "out_int_at_strobe", "mV", TRANSISTORS),
    ("OUT_INT error at the falling edge of STROBE, mismatch", "out_int_at_strobe_mismatch", "mV", TRANSISTORS),
    ("Channels that follow full-scale steps of both signs", "function", "channels", TRANSISTORS),
    ("Channels that follow full-scale steps, mismatch", "function_mismatch", "channels", TRANSISTORS),
    ("VRST settling to 1% of its kick", "vrst_settling", "ns", TRANSISTORS),
    ("Pixel cascode M2 source-drain voltage", "headroom_pixel", "V", TRANSISTORS),
    ("Wire cascode source-drain voltage", "headroom_cascode", "V", TRANSISTORS),
    ("Sink drain-source voltage", "headroom_sink", "V", TRANSISTORS),
    ("Gate error after power-up reset", "power_up_gates", "mV", TRANSISTORS),
    ("Channels that follow a step in the first frames after power-up", "power_up_channels", "channels", TRANSISTORS),
    ("Record gain spread, sigma/mean", "gain_spread", "", TRANSISTORS),
    ("Pixel minus sink current, three sigma", "pixel_sink_spread", "nA", TRANSISTORS),
    ("THD at 5 mVpp", "thd", "dB", "model"),
    ("Model record gain minus transistor record gain", "model_gain", "dB", "model against transistors"),
    ("Sequencer testbench mismatches", "sequencer_bench", "", "RTL in Icarus, no corner"),
    ("Sequencer outputs unknown after reset", "sequencer_reset", "", "RTL in Icarus, no corner"),
    ("Sequencer routing violations", "flow_route", "", "stock OpenROAD flow, no corner"),
    ("Sequencer worst slack, slow corner, 5% derate", "flow_slack_slow", "ns", "OpenSTA on the routed sequencer, its own corner"),
    ("Sequencer worst slack, fast corner, 5% derate", "flow_slack_fast", "ns", "OpenSTA on the routed sequencer, its own corner"),
]

# label, path in model_parameters.json, scale, unit
MODEL = [
    ("Input attenuation at the gate", ("parameters", "gate_share"), 1, ""),
    ("Pixel transconductance to INT", ("parameters", "gm_s"), 1e6, "uS"),
    ("Pixel transconductance spread, sigma/mean of 16", ("parameters", "gm_spread"), 1, ""),
    ("INT capacitance, record mode", ("parameters", "record_ci_f"), 1e12, "pF"),
    ("INT capacitance, fast mode", ("parameters", "fast_ci_f"), 1e12, "pF"),
    ("Hold capacitance with its switch and buffer", ("parameters", "record_hold_f"), 1e12, "pF"),
    ("Hold memory, record mode", ("parameters", "record_memory"), 1, ""),
    ("Hold memory, fast mode", ("parameters", "fast_memory"), 1, ""),
    ("Hold buffer gain", ("parameters", "buffer_gain"), 1, ""),
    ("Record-mode gain, small signal", ("figures", "record_gain_db"), 1, "dB"),
    ("Fast-mode gain, small signal", ("figures", "fast_gain_db"), 1, "dB"),
    ("Ci reset kT/C, record mode, input-referred", ("noise", "record", "parts", "reset_ktc"), 1e6, "uVrms"),
    ("Hold kT/C, record mode, input-referred", ("noise", "record", "parts", "hold_ktc"), 1e6, "uVrms"),
    ("Static power of the eight pixels", ("parameters", "power_w", "pixel_w"), 8e6, "uW"),
    ("Static power of the bias generator", ("parameters", "power_w", "bias"), 1e6, "uW"),
    ("Static power of the nine followers", ("parameters", "power_w", "buffers_w"), 1e6, "uW"),
]


def row_values(values_path):
    values_path = Path(values_path)
    if not values_path.exists():
        raise RuntimeError(f"{values_path} is missing: run the sign-off first")
    found = {}
    with open(values_path, newline="") as handle:
        for entry in csv.DictReader(handle):
            found.setdefault(entry["row"], []).append((entry["where"], float(entry["value"])))
    return found


def lookup(data, path):
    *inner, last = path
    for key in inner:
        data = data[key]
    if last == "bias":
        return float(data["bias_pixel_rail_w"] + data["bias_base_rail_w"])
    return float(data[last])


def spread_text(values):
    """Minimum, typical and maximum over the plain corners, the typical from tt where it was run."""
    corners = {where: value for where, value in values if where in CORNERS}
    if not corners:
        return None
    typical = corners.get("tt")
    low, high = min(corners.values()), max(corners.values())
    span = f"{len(corners)} corners" if len(corners) > 1 else next(iter(corners))
    return low, typical, high, span


def number(value):
    return "" if value is None else f"{value:.4g}"


def table(spec, run):
    spec = Path(spec)
    found = row_values(spec / "values.csv")
    lines = ["| characteristic | min | typ | max | unit | over | source | run |", "|---|---|---|---|---|---|---|---|"]
    for label, row, unit, source in ROWS:
        values = found.get(row, [])
        corners = spread_text(values)
        samples = [value for where, value in values if "sample" in where and " of " not in where]
        statistics = [(where, value) for where, value in values if " of " in where]
        if statistics:
            where = statistics[0][0]
            numbers = [value for _, value in statistics]
            if len(numbers) == 1:
                lines.append(f"| {label} | | {number(numbers[0])} | | {unit} | {where} | {source} | {run} |")
            else:
                lines.append(f"| {label} | {number(min(numbers))} | | {number(max(numbers))} | {unit} | {where}, "
                             f"as its bounds | {source} | {run} |")
            continue
        if corners is None and samples:
            lines.append(f"| {label} | {number(min(samples))} | | {number(max(samples))} | {unit} | "
                         f"{len(samples)} samples at tt | {source} | {run} |")
            continue
        if corners is None:
            lines.append(f"| {label} | | | | {unit} | not run | {source} | see the open items |")
            continue
        low, typical, high, span = corners
        lines.append(f"| {label} | {number(low)} | {number(typical)} | {number(high)} | {unit} | {span} | {source} | {run} |")

    data = {}
    for corner in CORNERS:
        path = spec / "model" / corner / "model_parameters.json"
        if not path.exists():
            raise RuntimeError(f"{path} is missing: the model bench did not run at {corner}")
        data[corner] = json.loads(path.read_text())
    for label, path, scale, unit in MODEL:
        values = [(corner, lookup(data[corner], path) * scale) for corner in CORNERS]
        low, typical, high, span = spread_text(values)
        lines.append(f"| {label} | {number(low)} | {number(typical)} | {number(high)} | {unit} | {span} | "
                     f"model block simulations | {run} |")
    return "\n".join(lines)


def write(datasheet, text):
    """Puts the table between the datasheet's markers, and nowhere else."""
    datasheet = Path(datasheet)
    page = datasheet.read_text()
    pattern = re.compile(re.escape(BEGIN) + ".*?" + re.escape(END), re.S)
    if len(pattern.findall(page)) != 1:
        raise RuntimeError(f"{datasheet} must hold the characteristics markers exactly once")
    datasheet.write_text(pattern.sub(lambda _: f"{BEGIN}\n{text}\n{END}", page))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", help="the spec folder of a sign-off run of signoff/column.toml")
    parser.add_argument("run", help="how the table names that run")
    parser.add_argument("datasheet")
    arguments = parser.parse_args()
    write(arguments.datasheet, table(arguments.spec, arguments.run))


if __name__ == "__main__":
    main()
