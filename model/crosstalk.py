import sys
from pathlib import Path

import numpy as np

from model import spice
from model.noise import at_frequency, read_table
from model.timing import CHANNELS, HALF_PERIOD_S, MODES

ROOT = Path(__file__).resolve().parent.parent
SLOT_S = 20 * HALF_PERIOD_S
FRAME_S = CHANNELS * SLOT_S
WINDOW_S = MODES["record"]["integration_s"]
RATE_HZ = MODES["record"]["rate_hz"]

# Reset closes 5 ns after SMP opens and opens 5 ns before INT closes.
RESET_S = 2 * HALF_PERIOD_S - 10e-9
# The old pixel leaves the wire 20 ns after INT opens plus the 25 ns A/B overlap.
SETTLE_S = 4 * HALF_PERIOD_S - 45e-9
# The next channel is sampled 20 h after the kick and stays joined to INT for 2 h.
NEXT_SAMPLE_S = 22 * HALF_PERIOD_S

INT_WINDOW_V = 0.15                                 # INT about VRST, where the reset switch must work
KICK_SWING_V = 0.05                                 # swing of the VRST deck
BAND_HZ = np.array([300.0, 1e3, 3e3, 7.5e3])        # action-potential band, edges and two points inside
SPLIT_HZ = 1e6                                      # above it a node follows X within the slot
CAPACITANCE_HZ = 100e3
HALF_SWITCH_HZ = 10e6

# Every path and the channels it reaches. The reset, wire and VRST residues reach only the channel that
# follows. The rail and the tissue node move every pixel at the same instant, so they enter the sums as
# their complex sum from one AC run (shared), and the held sink gate reaches every channel.
REACH = {
    "reset": ("next",),
    "wire": ("next",),
    "vrst": ("next",),
    "shared": ("next", "previous", "far"),
    "sink_gate": ("next", "previous", "far"),
}

CORE_CONTROL = """
dc iprobe_rst -3m 3m 10u
wrdata {folder}/reset_dc.dat v(int_rst,vrst)
alter iprobe_rec acmag=1
alter iprobe_fast acmag=1
ac dec 10 10k 100meg
wrdata {folder}/core_ac.dat v(int_rec,vrst) v(int_fast,vrst)"""

PATHS_CONTROL = """
alter vsig1 acmag=1
ac dec 10 {start} {stop}
wrdata {folder}/drive.dat v(int,vrst) v(tissue)
alter vsig1 acmag=0
alter vsig2 acmag=1
ac dec 10 {start} {stop}
wrdata {folder}/own.dat v(int,vrst)
alter vsig2 acmag=0
alter iwire acmag=1
ac dec 10 {start} {stop}
wrdata {folder}/wire.dat v(int,vrst)
alter iwire acmag=0
alter iint acmag=1
ac dec 10 {start} {stop}
wrdata {folder}/int.dat v(int,vrst) v(xcas.x) v(xcas.sg)
alter iint acmag=0
alter isg acmag=1
ac dec 10 {start} {stop}
wrdata {folder}/sink.dat v(int,vrst) v(xcas.sg)"""

VRST_CONTROL = """
optran 1 1 1 0 1u 0
tran 0.2n {stop} 0 1n
if $sim_status ne 0
  echo "Error: transient did not run"
  quit 1
end
wrdata {folder}/vrst.dat v(vrst_up) v(vrst_down)"""

VRST_KICK_S = 100e-9                                # tkick of the VRST deck


# RESET

def incremental_resistance(current, voltage, window=INT_WINDOW_V):
    """Largest dV/dI of a swept switch across the INT window about its reset level."""
    current, voltage = np.asarray(current, float), np.asarray(voltage, float)
    if voltage.min() > -window or voltage.max() < window:
        raise RuntimeError(f"the sweep does not reach {window * 1e3:.0f} mV on both sides of VRST")
    inside = np.abs(voltage) <= window
    if np.count_nonzero(inside) < 3:
        raise RuntimeError(f"the sweep puts fewer than three points within {window * 1e3:.0f} mV of VRST")
    slope = np.gradient(voltage, current)[inside]
    if np.any(slope <= 0):
        raise RuntimeError("the reset switch shows a resistance that is not positive")
    return float(slope.max())


def reset_modes(r_reset, r_half, c_int, c_half):
    """Rates (1/s) and charge weights of the reset network's two modes. CIB joins INT through the HALF
    switch, and what INT shows once RST opens is the charge left on both halves."""
    if min(r_reset, r_half, c_int, c_half) <= 0 or c_half >= c_int:
        raise RuntimeError("the reset network needs positive resistances and two capacitor halves")
    c_a, c_b = c_int - c_half, c_half
    g_r, g_h = 1 / r_reset, 1 / r_half
    conductance = np.array([[g_r + g_h, -g_h], [-g_h, g_h]])
    root = np.diag(1 / np.sqrt([c_a, c_b]))
    rates, vectors = np.linalg.eigh(root @ conductance @ root)
    return rates, (vectors.T @ np.sqrt([c_a, c_b])) ** 2


def reset_time_constant(r_reset, r_half, c_int, c_half):
    """Slowest time constant of the reset."""
    rates, _ = reset_modes(r_reset, r_half, c_int, c_half)
    return float(1 / rates.min())


def reset_residue_db(r_reset, r_half, c_int, c_half, time):
    """Share of the Ci charge left after a reset of the given time, in dB, summed in logarithms because it
    falls far below double precision."""
    if time <= 0:
        raise RuntimeError("the reset needs a positive time")
    rates, weights = reset_modes(r_reset, r_half, c_int, c_half)
    exponents = np.log(weights) - rates * time
    peak = exponents.max()
    log_share = peak + np.log(np.exp(exponents - peak).sum()) - np.log(weights.sum())
    return float(20 * log_share / np.log(10))


def core_parameters(folder):
    """Reset switch resistance, record-mode Ci, the CIB half and the HALF switch resistance."""
    table = read_table(folder / "reset_dc.dat", 2)
    r_reset = incremental_resistance(table[:, 0], table[:, 1])
    data = read_table(folder / "core_ac.dat", 6)
    frequency = data[:, 0]
    record = 1 / (data[:, 1] + 1j * data[:, 2])
    fast = 1 / (data[:, 4] + 1j * data[:, 5])
    omega = 2 * np.pi * CAPACITANCE_HZ
    c_int = complex(at_frequency(frequency, record, CAPACITANCE_HZ)).imag / omega
    c_fast = complex(at_frequency(frequency, fast, CAPACITANCE_HZ)).imag / omega
    half = 1 / complex(at_frequency(frequency, record - fast, HALF_SWITCH_HZ))
    if not 0 < c_fast < c_int or half.real <= 0:
        raise RuntimeError(f"the core's admittances give Ci {c_int:.3g} F, fast {c_fast:.3g} F, HALF {half.real:.3g} Ohm")
    return {"r_reset_ohm": r_reset, "r_half_ohm": half.real, "c_int_f": c_int, "c_half_f": c_int - c_fast}


# WIRE

def group_delay(frequency, transfer, largest_phase=0.2):
    """Low-frequency group delay of a transfer, the sum of its time constants, from the phase slope through
    the origin where the phase lag stays small."""
    frequency, transfer = np.asarray(frequency, float), np.asarray(transfer, complex)
    phase = np.unwrap(np.angle(transfer / transfer[0]))
    omega = 2 * np.pi * (frequency - frequency[0])
    used = np.abs(phase) <= largest_phase
    used[0] = False
    if np.count_nonzero(used) < 3:
        raise RuntimeError("fewer than three points of small phase lag: the sweep starts too high")
    delay = -float(np.sum(phase[used] * omega[used]) / np.sum(omega[used] ** 2))
    if delay <= 0:
        raise RuntimeError(f"the wire shows a group delay of {delay:.3g} s, not a lag")
    return delay


def wire_residue_db(tau, settle=SETTLE_S, window=WINDOW_S):
    """Charge of the previous pixel's current still on the wire when INT closes, against a window's charge."""
    return float(20 * (np.log(tau / window) - settle / tau) / np.log(10))


# RAIL AND TISSUE

def rail_and_tissue(drive, own, tissue):
    """Residual of the dumping pixel in the integrating one through the rail and the shared bias lines,
    through the tissue node, and through both together. drive and own are the integrating channel's INT
    for a unit source on the other pixel and on its own; tissue is the tissue node for the first. A rising
    tissue node lifts every electrode, so the own channel sees it as its own source with the sign turned."""
    drive, own, tissue = (np.asarray(value, complex) for value in (drive, own, tissue))
    if np.any(np.abs(own) == 0):
        raise RuntimeError("the integrating pixel shows no signal of its own")
    return np.abs(drive / own + tissue), np.abs(tissue), np.abs(drive / own)


# SINK GATE

def sink_gate_residue(held, gm_sink, c_int, window=WINDOW_S, frame=FRAME_S):
    """Residual in every channel of the sink gate's held response to X.

    X follows INT through a channel's window, a ramp to its final value, so a channel's slow tone in X is
    its INT tone times window / (2 frame). held is the part of the X-to-SG transfer that outlasts a slot, and
    the sink turns the held SG into a current that every window integrates onto Ci. The part that follows X
    within the slot acts on the channel's own window only.

    This is linear. It leaves out any rectification of the slot-start kicks of SG by the pseudo-resistor or
    by the sink's voltage-dependent drain-gate capacitance, takes X as tone-free while it sits on VDMP, and
    takes the ramp as straight.
    """
    return gm_sink * np.abs(held) * window ** 2 / (2 * frame * c_int)


def path_parameters(folder, c_int):
    """Figures of the small-signal deck: wire delay, rail and tissue residuals, sink gate hold and gm."""
    f_drive, drive = _responses(folder / "drive.dat", 2)
    f_own, own = _responses(folder / "own.dat", 1)
    f_wire, wire = _responses(folder / "wire.dat", 1)
    f_int, at_int = _responses(folder / "int.dat", 3)
    f_sink, sink = _responses(folder / "sink.dat", 2)
    grid = f_drive
    for other in (f_own, f_wire, f_int, f_sink):
        if not np.array_equal(other, grid):
            raise RuntimeError("the AC sweeps do not share one frequency grid")

    # integrator current per wire current, with the INT impedance divided out
    delay = group_delay(grid, wire[0] / at_int[0])

    rail, tissue, shared = rail_and_tissue(at_frequency(grid, drive[0], BAND_HZ), at_frequency(grid, own[0], BAND_HZ),
                                   at_frequency(grid, drive[1], BAND_HZ))

    x_to_sg = at_int[2] / at_int[1]
    held = at_frequency(grid, x_to_sg, BAND_HZ) - at_frequency(grid, x_to_sg, SPLIT_HZ)
    gm_sink = -complex(at_frequency(grid, sink[0] / (at_int[0] * sink[1]), BAND_HZ[0]))
    if gm_sink.real <= 0:
        raise RuntimeError(f"the sink shows a transconductance of {gm_sink:.3g} S from its gate")
    sink_gate = sink_gate_residue(held, abs(gm_sink), c_int)
    return {
        "wire_tau_s": delay,
        "rail": rail,
        "tissue": tissue,
        "shared": shared,
        "sink_gate": sink_gate,
        "sink_gm_s": abs(gm_sink),
        "sink_gate_hold_ratio": float(np.abs(held).max()),
        "sink_gate_divider_ratio": float(abs(complex(at_frequency(grid, x_to_sg, SPLIT_HZ)))),
    }


def _responses(path, vectors):
    """Frequency and the complex vectors of one wrdata file of AC vectors."""
    data = read_table(path, 3 * vectors)
    for index in range(1, vectors):
        if not np.array_equal(data[:, 3 * index], data[:, 0]):
            raise RuntimeError(f"{path} holds vectors on different frequency grids")
    return data[:, 0], [data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2] for index in range(vectors)]


# VRST

def band_change(frequency=BAND_HZ[-1], rate=RATE_HZ):
    """Largest change of a full-scale tone between two samples, in its amplitude, over the band."""
    return 2 * np.sin(np.pi * frequency / rate)


def vrst_residue(time, up, down, kick=VRST_KICK_S, swing=KICK_SWING_V):
    """VRST deviation per volt of held-to-INT swing at the next channel's sample end, and the kick itself.
    The copies kick VRST in opposite directions, so their half difference drops what both share."""
    time, up, down = (np.asarray(value, float) for value in (time, up, down))
    before = kick - 1e-9
    if time[0] > before or time[-1] < kick + NEXT_SAMPLE_S:
        raise RuntimeError("the VRST record does not span the kick and the next channel's sample")
    deviation = (up - np.interp(before, time, up) - down + np.interp(before, time, down)) / (2 * swing)
    during = (time >= kick) & (time <= kick + 2 * HALF_PERIOD_S)
    return float(np.interp(kick + NEXT_SAMPLE_S, time, deviation)), float(np.abs(deviation[during]).max())


# TOTAL

def to_db(ratio):
    return float(20 * np.log10(ratio))


def power_sum_db(levels):
    """Power sum of residuals given in dB."""
    return float(10 * np.log10(np.sum(10 ** (np.asarray(levels, float) / 10))))


def worst_db(paths, reach=REACH):
    """Power sum of the paths that reach each neighbour, and the largest of those sums."""
    sums = {}
    for name, level in paths.items():
        for neighbour in reach[name]:
            sums.setdefault(neighbour, []).append(level)
    totals = {neighbour: power_sum_db(levels) for neighbour, levels in sums.items()}
    return max(totals.values()), totals


def residues(header, netlist, folder):
    """Record-mode residual of a full-scale channel in the others by each path, in dB, with the figures
    behind them. Each path comes from its own block simulation at the corner of the header."""
    folder = Path(folder)
    body = {name: (ROOT / f"benches/crosstalk_{name}.sp").read_text().split("\n", 1)[1]
            for name in ("core", "paths", "vrst")}

    spice.run(folder, "crosstalk_core",
              spice.deck_text("crosstalk, integrator core", header, netlist, body["core"],
                              CORE_CONTROL.format(folder=folder)), ("reset_dc.dat", "core_ac.dat"))
    core = core_parameters(folder)

    spice.run(folder, "crosstalk_paths",
              spice.deck_text("crosstalk, small signal", header, netlist, body["paths"],
                              PATHS_CONTROL.format(folder=folder, start=100, stop=1e9)),
              ("drive.dat", "own.dat", "wire.dat", "int.dat", "sink.dat"))
    paths = path_parameters(folder, core["c_int_f"])

    stop = VRST_KICK_S + NEXT_SAMPLE_S + 20e-9
    spice.run(folder, "crosstalk_vrst",
              spice.deck_text("crosstalk, VRST kick", header, netlist, body["vrst"],
                              VRST_CONTROL.format(folder=folder, stop=stop)), ("vrst.dat",))
    data = read_table(folder / "vrst.dat", 4)
    tail, kick = vrst_residue(data[:, 0], data[:, 1], data[:, 3])

    levels = {
        "reset": reset_residue_db(core["r_reset_ohm"], core["r_half_ohm"], core["c_int_f"], core["c_half_f"],
                                  RESET_S),
        "wire": wire_residue_db(paths["wire_tau_s"]),
        "vrst": to_db(max(abs(tail), 1e-12) * band_change()),
        "rail": to_db(paths["rail"].max()),
        "tissue": to_db(paths["tissue"].max()),
        "shared": to_db(paths["shared"].max()),
        "sink_gate": to_db(paths["sink_gate"].max()),
    }
    worst, totals = worst_db({name: level for name, level in levels.items() if name in REACH})
    figures = {f"{name}_db": level for name, level in levels.items()}
    figures.update({f"{neighbour}_db": total for neighbour, total in totals.items()})
    figures["worst_db"] = worst
    figures.update({
        "r_reset_ohm": core["r_reset_ohm"],
        "r_half_ohm": core["r_half_ohm"],
        "reset_tau_s": reset_time_constant(core["r_reset_ohm"], core["r_half_ohm"], core["c_int_f"],
                                           core["c_half_f"]),
        "c_int_pf": core["c_int_f"] * 1e12,
        "c_half_pf": core["c_half_f"] * 1e12,
        "wire_tau_s": paths["wire_tau_s"],
        "sink_gm_us": paths["sink_gm_s"] * 1e6,
        "sink_gate_hold_ratio": paths["sink_gate_hold_ratio"],
        "sink_gate_divider_ratio": paths["sink_gate_divider_ratio"],
        "vrst_kick_ratio": kick,
        "vrst_tail_ratio": tail,
    })
    return figures


def main():
    header, netlist, folder = spice.corner_files()
    try:
        figures = residues(header, netlist, folder)
    except RuntimeError as error:
        sys.exit(str(error))
    print("note: model figures from block simulations of the schematic cells and the extracted core")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
