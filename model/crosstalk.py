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
INT_WINDOW_V = 0.15                                 # INT about VRST, where the reset switch must work
BAND_HZ = np.array([300.0, 1e3, 3e3, 7.5e3])        # action-potential band, edges and two points inside
SPLIT_HZ = 1e6                                      # SG follows X as a plain divider here
CAPACITANCE_HZ = 100e3
HALF_SWITCH_HZ = 10e6
GATE_HZ = 100e3                                     # near the cascode gate's own corner

# READS OF THE TWO-SLOT DECK
# Before pixel 1's step, at the end of its window, at the end of the next slot's reset, over the next
# window, and where the next channel's sample ends (22 h after the slot start at 3125 ns).
BASE_S = 90e-9
SWING_S = 3120e-9
HELD_S = 3740e-9
NEXT_START_S = 3757e-9
NEXT_S = 6245e-9
NEXT_SAMPLE_S = 3125e-9 + 22 * HALF_PERIOD_S
SLOTS_STOP_S = 6.6e-6

# Every path summed and the channels it reaches. The reset, the wire, the cascode gate and VRST reach the
# channel that follows, and the rail with the tissue node (shared) and the held sink gate reach every
# channel.
REACH = {
    "reset": ("next",),
    "wire": ("next",),
    "cascode_gate": ("next",),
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
wrdata {folder}/sink.dat v(int,vrst) v(xcas.sg)
alter isg acmag=0
alter ivcg acmag=1
ac dec 10 {start} {stop}
wrdata {folder}/gate.dat v(int,vrst) v(vcg)"""

SLOTS_CONTROL = """
optran 1 1 1 0 1u 0
tran 0.5n {stop} 0 2n
if $sim_status ne 0
  echo "Error: transient did not run"
  quit 1
end
wrdata {folder}/slots.dat v(int_up) v(int_down) v(vrst_up) v(vrst_down) v(xcas_up.sg) v(xcas_down.sg) v(xcas_up.x) v(xcas_down.x) v(vcg_up) v(vcg_down)"""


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
        raise RuntimeError(f"the core's admittances give Ci {c_int:.3g} F, {c_fast:.3g} F in fast mode "
                           f"and a HALF switch of {half.real:.3g} Ohm")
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

def sink_gate_residue(cycle, gm_sink, c_int, frequency, rate=RATE_HZ, window=WINDOW_S):
    """Residual in every channel of the charge that the sink gate keeps from one channel's window.

    cycle is what SG keeps per volt of that channel's INT swing after each frame. The 50 ms filter sums
    these steps, so a tone well above its corner holds SG at cycle times rate / (2 pi f), and the sink
    turns that into a current that every window integrates onto Ci. The figure grows as 1/f, so the
    lowest band frequency is the worst.

    The kept charge comes from one frame of a full-scale step out of the reset state, and it is a few
    nanovolts, near what the difference of two copies resolves, so the figure gives its order only. It
    leaves out how the kept charge depends on where the tone stands in the frame, and the filter's own
    corner, below which the sum stops growing.
    """
    return gm_sink * np.abs(cycle) * rate / (2 * np.pi * np.asarray(frequency, float)) * window / c_int


def path_parameters(folder):
    """Figures of the small-signal deck: wire delay, rail and tissue residuals over the band, the sink's
    divider from X to SG and its gm, and the integrator current per volt on the cascode gate."""
    f_drive, drive = _responses(folder / "drive.dat", 2)
    f_own, own = _responses(folder / "own.dat", 1)
    f_wire, wire = _responses(folder / "wire.dat", 1)
    f_int, at_int = _responses(folder / "int.dat", 3)
    f_sink, sink = _responses(folder / "sink.dat", 2)
    f_gate, gate = _responses(folder / "gate.dat", 2)
    grid = f_drive
    for other in (f_own, f_wire, f_int, f_sink, f_gate):
        if not np.array_equal(other, grid):
            raise RuntimeError("the AC sweeps do not share one frequency grid")

    # integrator current per wire current, with the INT impedance divided out
    delay = group_delay(grid, wire[0] / at_int[0])

    rail, tissue, shared = rail_and_tissue(*(at_frequency(grid, values, BAND_HZ) for values in (drive[0], own[0],
                                                                                                 drive[1])))

    divider = complex(at_frequency(grid, at_int[2] / at_int[1], SPLIT_HZ))
    gm_sink = -complex(at_frequency(grid, sink[0] / (at_int[0] * sink[1]), BAND_HZ[0]))
    if gm_sink.real <= 0:
        raise RuntimeError(f"the sink shows a transconductance of {gm_sink:.3g} S from its gate")
    # Integrator current per volt on the cascode gate, through W, the wire and the pixel's output. Its
    # real part grows as f squared above the band (the wire pole), so the conductance is read low.
    gate_admittance = gate[0] / (at_int[0] * gate[1])
    return {
        "wire_tau_s": delay,
        "gate_conductance_s": complex(at_frequency(grid, gate_admittance, BAND_HZ[0])).real,
        "gate_capacitance_f": complex(at_frequency(grid, gate_admittance, GATE_HZ)).imag / (2 * np.pi * GATE_HZ),
        "rail": rail,
        "tissue": tissue,
        "shared": shared,
        "sink_gm_s": abs(gm_sink),
        "divider": divider.real,
    }


def _responses(path, vectors):
    """Frequency and the complex vectors of one wrdata file of AC vectors."""
    data = read_table(path, 3 * vectors)
    for index in range(1, vectors):
        if not np.array_equal(data[:, 3 * index], data[:, 0]):
            raise RuntimeError(f"{path} holds vectors on different frequency grids")
    return data[:, 0], [data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2] for index in range(vectors)]


# CASCODE GATE

def cascode_gate_residue(conductance, capacitance, integral, change, c_int):
    """Next-window residual through the cascode gate VCG.

    X falls from the last INT value to VDMP at the slot start and kicks VCG through the cascode's
    drain-gate capacitance. VCG then recovers through its divider during the next window, W follows,
    and the integrator takes conductance times the area under VCG plus capacitance times its change.
    integral and change are per volt of the last channel's swing.
    """
    return (conductance * integral + capacitance * change) / c_int


# TWO SLOTS

def band_change(frequency=BAND_HZ[-1], rate=RATE_HZ):
    """Largest change of a full-scale tone between two samples, in its amplitude, over the band."""
    return 2 * np.sin(np.pi * frequency / rate)


def copy_change(time, up, down, at, base=BASE_S):
    """Half the difference of two copies' changes since base, which drops what both copies share."""
    return float((np.interp(at, time, up) - np.interp(base, time, up)
                  - np.interp(at, time, down) + np.interp(base, time, down)) / 2)


def read_slots(folder):
    """Time and the ten waves of the two-slot deck's wrdata file."""
    data = read_table(Path(folder) / "slots.dat", 20)
    for index in range(1, 10):
        if not np.array_equal(data[:, 2 * index], data[:, 0]):
            raise RuntimeError("slots.dat holds waves on different time points")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(10)]


def slot_figures(time, waves, divider):
    """Cascode gate over the next window, VRST at the next sample and the sink gate's kept charge, per volt
    of pixel 1's swing.

    waves holds INT, VRST, SG, X and VCG of both copies in pairs. The kept SG charge is read in the next
    slot's gap, where X sits on VDMP in both copies, less what the divider still passes of their small
    X difference. The next window's own INT difference moved by about 5 uV with the solver tolerances at
    ss_hot, against a residue near 6 uV, while the VCG difference stayed within 0.01 uV, so the cascode
    gate path is read from VCG.
    """
    time = np.asarray(time, float)
    if time[0] > BASE_S or time[-1] < max(NEXT_S, NEXT_SAMPLE_S):
        raise RuntimeError("the two-slot record does not span both windows and the next sample")
    integrator_up, integrator_down, vrst_up, vrst_down, gate_up, gate_down, x_up, x_down, vcg_up, vcg_down = waves
    swing = copy_change(time, integrator_up - vrst_up, integrator_down - vrst_down, SWING_S)
    if abs(swing) < 1e-3:
        raise RuntimeError(f"pixel 1 swung INT by {swing * 1e3:.3g} mV, too little to refer the residues to")
    held = copy_change(time, gate_up, gate_down, HELD_S) - divider * copy_change(time, x_up, x_down, HELD_S)
    window = np.linspace(NEXT_START_S, NEXT_S, 501)
    vcg = np.array([copy_change(time, vcg_up, vcg_down, at) for at in window])
    return {
        "gate_integral": float(np.sum((vcg[1:] + vcg[:-1]) / 2 * np.diff(window))) / swing,
        "gate_change": (vcg[-1] - vcg[0]) / swing,
        "swing_v": abs(swing),
        "vrst": copy_change(time, vrst_up, vrst_down, NEXT_SAMPLE_S) / swing,
        "cycle": held / swing,
    }


# TOTAL

def to_db(ratio):
    return float(20 * np.log10(ratio))


def power_sum_db(levels):
    """Power sum of residuals given in dB."""
    return float(10 * np.log10(np.sum(10 ** (np.asarray(levels, float) / 10))))


def amplitude_sum_db(levels):
    """Sum of residuals given in dB as if they were in phase, which bounds any phase."""
    return float(20 * np.log10(np.sum(10 ** (np.asarray(levels, float) / 20))))


def worst_db(paths, reach=REACH, total=amplitude_sum_db):
    """Sum of the paths that reach each neighbour, and the largest of those sums. The cascode gate and the
    shared paths reach the next window in phase in the slot deck, so the sum is taken in amplitude unless
    told otherwise."""
    sums = {}
    for name, level in paths.items():
        for neighbour in reach[name]:
            sums.setdefault(neighbour, []).append(level)
    totals = {neighbour: total(levels) for neighbour, levels in sums.items()}
    return max(totals.values()), totals


def residues(header, netlist, folder):
    """Record-mode residual of a full-scale channel in the others by each path, in dB, with the figures
    behind them. Each path comes from block simulations at the corner of the header."""
    folder = Path(folder)
    body = {name: (ROOT / f"benches/model/crosstalk_{name}.sp").read_text().split("\n", 1)[1]
            for name in ("core", "paths", "slots")}

    spice.run(folder, "crosstalk_core",
              spice.deck_text("crosstalk, integrator core", header, netlist, body["core"],
                              CORE_CONTROL.format(folder=folder)), ("reset_dc.dat", "core_ac.dat"))
    core = core_parameters(folder)

    spice.run(folder, "crosstalk_paths",
              spice.deck_text("crosstalk, small signal", header, netlist, body["paths"],
                              PATHS_CONTROL.format(folder=folder, start=100, stop=1e9)),
              ("drive.dat", "own.dat", "wire.dat", "int.dat", "sink.dat", "gate.dat"))
    paths = path_parameters(folder)

    spice.run(folder, "crosstalk_slots",
              spice.deck_text("crosstalk, two slots", header, netlist, body["slots"],
                              SLOTS_CONTROL.format(folder=folder, stop=SLOTS_STOP_S)), ("slots.dat",))
    slots = slot_figures(*read_slots(folder), paths["divider"])

    sink_gate = sink_gate_residue(slots["cycle"], paths["sink_gm_s"], core["c_int_f"], BAND_HZ)
    cascode_gate = cascode_gate_residue(paths["gate_conductance_s"], paths["gate_capacitance_f"],
                                        slots["gate_integral"], slots["gate_change"], core["c_int_f"])

    levels = {
        "reset": reset_residue_db(core["r_reset_ohm"], core["r_half_ohm"], core["c_int_f"], core["c_half_f"],
                                  RESET_S),
        "wire": wire_residue_db(paths["wire_tau_s"]),
        "cascode_gate": to_db(max(abs(cascode_gate), 1e-12)),
        # The slot deck's held sample starts at VRST, so its kick follows pixel 1's whole swing. In the
        # column it follows the change between two samples, which the band's top puts at 1.11 times the
        # amplitude.
        "vrst": to_db(max(abs(slots["vrst"]), 1e-12) * band_change()),
        "rail": to_db(paths["rail"].max()),
        "tissue": to_db(paths["tissue"].max()),
        "shared": to_db(paths["shared"].max()),
        "sink_gate": to_db(max(sink_gate.max(), 1e-12)),
    }
    summed = {name: level for name, level in levels.items() if name in REACH}
    worst, totals = worst_db(summed)
    figures = {f"{name}_db": level for name, level in levels.items()}
    figures.update({f"{neighbour}_db": total for neighbour, total in totals.items()})
    figures["worst_db"] = worst
    figures["worst_power_db"] = worst_db(summed, total=power_sum_db)[0]
    figures.update({
        "r_reset_ohm": core["r_reset_ohm"],
        "r_half_ohm": core["r_half_ohm"],
        "reset_tau_s": reset_time_constant(core["r_reset_ohm"], core["r_half_ohm"], core["c_int_f"],
                                           core["c_half_f"]),
        "c_int_pf": core["c_int_f"] * 1e12,
        "c_half_pf": core["c_half_f"] * 1e12,
        "wire_tau_s": paths["wire_tau_s"],
        "sink_gm_us": paths["sink_gm_s"] * 1e6,
        "sink_gate_divider_ratio": paths["divider"],
        "sink_gate_cycle_ratio": slots["cycle"],
        "slot_swing_v": slots["swing_v"],
        "cascode_gate_ratio": cascode_gate,
        "gate_conductance_us": paths["gate_conductance_s"] * 1e6,
        "gate_capacitance_pf": paths["gate_capacitance_f"] * 1e12,
        "vrst_next_ratio": slots["vrst"],
    })
    return figures

