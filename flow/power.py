import os
import re
import sys
from pathlib import Path

from flow.run import FLOW_DIR, ROOT, FlowError, platform_file, run_logged, stock_flow, tool
from model import spice

LIBERTY = "sg13g2_stdcell_typ_1p20V_25C.lib"
TESTBENCH = ROOT / "tb" / "sequencer_power_tb.sv"
SCOPE = "sequencer_power_tb/dut"
FRAME_DECK = "benches/power_frame.sp"
CHECKS = 320                                # half periods in two record frames

GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad")
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
ROW = re.compile(rf"^(\w+)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})%$")
HEADER = re.compile(r"^Group\s+Internal\s+Switching\s+Leakage\s+Total$")
RULE = re.compile(r"^-{20,}$")


def power_groups(text):
    """{group: total watts} and the total from OpenSTA's report_power table. Every group must be printed
    once, and their totals must add up to the printed total."""
    lines = [line.strip() for line in text.splitlines()]
    starts = [number for number, line in enumerate(lines) if HEADER.match(line)]
    if len(starts) != 1:
        raise FlowError(f"report_power table printed {len(starts)} times, not once")
    start = starts[0]
    if start + 1 >= len(lines) or not lines[start + 1].endswith("Power (Watts)"):
        raise FlowError("report_power table is not in watts")
    rules = [number for number in range(start, len(lines)) if RULE.match(lines[number])]
    if len(rules) < 2 or rules[0] != start + 2 or rules[1] + 1 >= len(lines):
        raise FlowError("report_power table is cut short")

    found = {}
    for line in lines[rules[0] + 1:rules[1]] + [lines[rules[1] + 1]]:
        match = ROW.match(line)
        if not match:
            raise FlowError(f"report_power line not understood: '{line}'")
        name = match[1]
        if name in found:
            raise FlowError(f"report_power prints {name} twice")
        internal, switching, leakage, total = (float(value) for value in match.group(2, 3, 4, 5))
        if min(internal, switching, leakage, total) < 0 or abs(internal + switching + leakage - total) > 1e-3 * total + 1e-12:
            raise FlowError(f"report_power row {name} does not add up: '{line}'")
        found[name] = total

    missing = [name for name in (*GROUPS, "Total") if name not in found]
    unknown = [name for name in found if name not in (*GROUPS, "Total")]
    if missing or unknown:
        raise FlowError(f"report_power groups missing {missing}, unknown {unknown}")
    total = found.pop("Total")
    if total <= 0 or abs(sum(found.values()) - total) > 1e-3 * total:
        raise FlowError(f"report_power groups add up to {sum(found.values()):.4g} W, its total is {total:.4g} W")
    return found, total


def annotated_pins(text):
    """Pins that read_vcd annotated; fails where any pin was left without activity or the VCD does not
    match the clock."""
    for line in text.splitlines():
        if line.startswith("Warning") and "vcd" in line.lower():
            raise FlowError(f"read_vcd: {line.strip()}")
    counts = dict(re.findall(r"(?m)^(vcd|unannotated)\s+(\d+)\s*$", text))
    if set(counts) != {"vcd", "unannotated"}:
        raise FlowError("no activity annotation report")
    if int(counts["unannotated"]) != 0 or int(counts["vcd"]) == 0:
        raise FlowError(f"{counts['vcd']} pins annotated from the VCD, {counts['unannotated']} left out")
    return int(counts["vcd"])


def printed_count(text, name):
    values = re.findall(rf"(?m)^{name} = (\d+)$", text)
    if len(values) != 1:
        raise FlowError(f"'{name}' printed {len(values)} times, not once")
    return int(values[0])


def gate_level_activity(results, folder):
    """Runs the routed netlist with the kit's cell models through reset and two record frames and returns
    its VCD. The run checks every output at the middle of every half period against the table."""
    kit = Path(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")
    cells = [kit / "sg13g2_stdcell.v", kit / "sg13g2_udp.v"]
    for path in (results / "6_final.v", *cells):
        if not path.is_file():
            raise FlowError(f"{path} is missing")
    image = folder / "sequencer_power_tb.vvp"
    vcd = folder / "sequencer_power.vcd"
    run_logged([tool("iverilog"), "-g2012", "-s", "sequencer_power_tb", "-o", str(image), str(TESTBENCH),
                str(results / "6_final.v"), *map(str, cells)], folder / "gate_level_build.log", folder)
    log = folder / "gate_level.log"
    run_logged([tool("vvp"), "-n", str(image), f"+vcd={vcd}"], log, folder)
    text = log.read_text()
    if printed_count(text, "checks") != CHECKS or printed_count(text, "mismatches") != 0:
        raise FlowError(f"the routed netlist does not follow the record-mode table, see {log}")
    if not vcd.is_file():
        raise FlowError(f"no VCD at {vcd}")
    return vcd


def sequencer_power(results, vcd, folder):
    log = folder / "report_power.log"
    env = dict(os.environ, LIBERTY_FILE=str(platform_file("lib", LIBERTY)), RESULTS_DIR=str(results),
               VCD_FILE=str(vcd), VCD_SCOPE=SCOPE)
    run_logged([tool("sta"), "-no_init", "-no_splash", "-exit", str(FLOW_DIR / "power.tcl")], log, folder, env)
    text = log.read_text()
    if re.search(r"(?m)^Error", text):
        raise FlowError(f"OpenSTA reported an error, see {log}")
    annotated_pins(text)
    return power_groups(text)


def transistor_power(header, netlist, folder):
    """The column's supply power over its second record frame at the corner, from ngspice."""
    try:
        log = spice.run(folder, "power_frame", spice.bench_text(FRAME_DECK, header, netlist))
    except RuntimeError as error:
        raise FlowError(str(error)) from None
    figures = {}
    for name in ("first_frame_uw", "transistors_uw"):
        values = re.findall(rf"(?m)^{name}\s*=\s*({NUMBER})\s*$", log)
        if len(values) != 1:
            raise FlowError(f"power_frame printed {name} {len(values)} times, not once")
        figures[name] = float(values[0])
    return figures


def main():
    header, netlist, folder = spice.corner_files()
    folder = folder.resolve()

    # ROUTED SEQUENCER
    results, _, _, _ = stock_flow(folder)
    vcd = gate_level_activity(results, folder)
    groups, total = sequencer_power(results, vcd, folder)

    # TRANSISTORS
    column = transistor_power(header, netlist, folder)

    microwatts = {name: watts * 1e6 for name, watts in groups.items()}
    sequencer_uw = total * 1e6
    children = os.times()
    print("# column_uw: transistors_uw plus sequencer_uw")
    print(f"column_uw = {column['transistors_uw'] + sequencer_uw:.3f}")
    print("# transistors_uw: ngspice, the column's VDDP and VDD power over its second record frame with quiet inputs, "
          "dump current not credited (benches/power_frame.sp)")
    print(f"transistors_uw = {column['transistors_uw']:.3f}")
    print("# first_frame_uw: the same over the first record frame, beside the second as a check of settling")
    print(f"first_frame_uw = {column['first_frame_uw']:.3f}")
    print("# sequencer_uw and its parts: OpenSTA report_power of the routed sequencer (6_final.v, 6_final.spef) "
          f"at {LIBERTY}, with the activity of its gate-level run through two record frames")
    print(f"sequencer_uw = {sequencer_uw:.3f}")
    print("# sequencer_clock_uw: report_power group Clock, the clock buffers, clock gates and clock inverter")
    print(f"sequencer_clock_uw = {microwatts['Clock']:.3f}")
    print("# sequencer_register_uw: report_power group Sequential, the flip-flops")
    print(f"sequencer_register_uw = {microwatts['Sequential']:.3f}")
    print("# sequencer_logic_uw: report_power group Combinational")
    print(f"sequencer_logic_uw = {microwatts['Combinational']:.3f}")
    print(f"cpu_s = {children.children_user + children.children_system:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, RuntimeError, OSError) as error:
        print(f"power: {error}", file=sys.stderr)
        sys.exit(1)
