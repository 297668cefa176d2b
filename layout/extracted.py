import re
from dataclasses import dataclass, field
from pathlib import Path

# cap_cmim at typical: area and edge capacitance of the kit's cmim_core model
MIM_AREA_FF = 1.5  # fF/um2
MIM_EDGE_FF = 0.04  # fF/um

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg]?)$", re.IGNORECASE)


@dataclass
class Netlist:
    name: str
    ports: list
    devices: list = field(default_factory=list)  # (name, nodes, model, parameters)
    capacitors: list = field(default_factory=list)  # (name, node, node, farads)


def value(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def parse(text, source="netlist"):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"{source}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))

    netlist = None
    ended = False
    for number, line in lines:
        words = line.split()
        head = words[0].lower()
        where = f"{source}:{number}"
        if head == ".subckt":
            if netlist is not None or len(words) < 3:
                raise ValueError(f"{where}: unexpected .subckt line")
            netlist = Netlist(words[1], words[2:])
        elif head == ".ends":
            if netlist is None:
                raise ValueError(f"{where}: .ends before .subckt")
            ended = True
        elif netlist is None or ended:
            raise ValueError(f"{where}: line outside the subcircuit: {line}")
        elif head.startswith("c"):
            if len(words) != 4:
                raise ValueError(f"{where}: capacitor needs two nodes and a value: {line}")
            try:
                farads = value(words[3])
            except ValueError as error:
                raise ValueError(f"{where}: {error}") from None
            netlist.capacitors.append((words[0], words[1], words[2], farads))
        elif head.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            parameters = {}
            for word in words[1:]:
                if "=" in word:
                    key, _, text = word.partition("=")
                    try:
                        parameters[key.lower()] = value(text)
                    except ValueError as error:
                        raise ValueError(f"{where}: {error}") from None
            if len(nodes) < 3:
                raise ValueError(f"{where}: device needs nodes and a model: {line}")
            netlist.devices.append((words[0], nodes[:-1], nodes[-1], parameters))
        else:
            raise ValueError(f"{where}: unknown line: {line}")
    if netlist is None or not ended:
        raise ValueError(f"{source}: no complete .subckt")
    return netlist


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"extracted netlist {path} is missing")
    return parse(path.read_text(), str(path))


def mim_ff(width_um, length_um):
    return MIM_AREA_FF * width_um * length_um + MIM_EDGE_FF * 2 * (width_um + length_um)


def mim_units(netlist):
    units = []
    for name, nodes, model, parameters in netlist.devices:
        if model == "cap_cmim":
            if "w" not in parameters or "l" not in parameters:
                raise ValueError(f"{name}: cap_cmim without w and l")
            units.append((nodes[0], nodes[1], parameters["w"] * 1e6, parameters["l"] * 1e6))
    return units


def pairs(netlist):
    """Capacitance in fF between each pair of nets, MIM units at the kit's typical value."""
    total = {}
    for _, a, b, farads in netlist.capacitors:
        key = frozenset((a, b))
        total[key] = total.get(key, 0.0) + farads * 1e15
    for top, bottom, width, length in mim_units(netlist):
        key = frozenset((top, bottom))
        total[key] = total.get(key, 0.0) + mim_ff(width, length)
    return total


def on_net(total, net, leaving_out=()):
    return sum(farads for key, farads in total.items() if net in key and len(key) == 2 and not key & set(leaving_out))


def halves(netlist, integrator="INT", joined="cibt"):
    """Fast mode integrates on everything at INT, CIBT parked on VRST included; record mode adds CIBT's
    capacitance to everything but INT and loses the INT to CIBT coupling."""
    total = pairs(netlist)
    for net in (integrator, joined):
        if not any(net in key for key in total):
            raise ValueError(f"net {net} has no capacitance in the netlist")
    coupling = total.get(frozenset((integrator, joined)), 0.0)
    fast = on_net(total, integrator, [joined]) + coupling
    added = on_net(total, joined, [integrator]) - coupling
    return fast, added, coupling


def hold_nodes(netlist, count=8, integrator="INT"):
    """Each hold node's total capacitance and its coupling from INT, in fF."""
    total = pairs(netlist)
    nodes = {}
    for k in range(1, count + 1):
        net = f"CH{k}"
        if not any(net in key for key in total):
            raise ValueError(f"hold node {net} is missing from the netlist")
        nodes[net] = (on_net(total, net), total.get(frozenset((net, integrator)), 0.0))
    return nodes
