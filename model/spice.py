import os
import re
import resource
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COSIM_IMAGE = re.compile(r'sim_args=\["([^"]+)"\]')


def corner_files():
    """The corner header and the netlist of every cell, as signoff hands them to a command bench."""
    try:
        return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise RuntimeError(f"{missing.args[0]} is not set: run this through signoff") from None


def deck_text(title, header, netlist, body, control):
    """A deck whose corner header comes last, because the last .param wins and the corner's supplies must win."""
    return f"* {title}\n.include {netlist}\n{body}\n.include {header}\n.control\n{control}\n.endc\n.end\n"


def link_cosim(text, folder):
    """Deck text whose d_cosim images are named by a lower-case link in folder. ngspice lowercases the
    netlist, sim_args too, so an image under a path with capitals would not be found."""
    def link(match):
        image = Path(match.group(1))
        if not image.is_absolute():
            return match.group(0)
        local = Path(folder) / image.name.lower()
        local.unlink(missing_ok=True)
        local.symlink_to(image.resolve())
        return f'sim_args=["./{local.name}"]'
    return COSIM_IMAGE.sub(link, text)


def run(folder, name, text, written=()):
    """Runs one deck in folder and returns its log. Fails on an ngspice error, a d_cosim image that did not
    load, a missing output file or an operating point that only the transient fallback found."""
    folder = Path(folder)
    for old in written:
        (folder / old).unlink(missing_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(link_cosim(text, folder))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise RuntimeError(f"ngspice failed on {name} (exit {done.returncode}); see {folder / name}.log")
    if "mismatched XSPICE/co-simulator" in log:
        raise RuntimeError(f"{name}: a d_cosim image did not load; see {folder / name}.log")
    if "Transient op" in log:
        raise RuntimeError(f"{name}: the operating point converged only through ngspice's transient fallback")
    for line in log.splitlines():
        if line.lower().startswith("error"):
            raise RuntimeError(f"{name}: {line.strip()}")
    for output in written:
        if not (folder / output).exists():
            raise RuntimeError(f"{name} did not write {output}")
    return log


def cpu_seconds():
    """CPU time of every simulation that this process started."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def expand(text, root=ROOT):
    """Deck text with every `.include $ROOT/...` inlined and $ROOT spelled out, as signoff reads a deck."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith("$ROOT/"):
            path = Path(root) / words[1][len("$ROOT/"):]
            if not path.exists():
                raise RuntimeError(f"{path} is missing")
            lines.append(expand(path.read_text(), root))
        else:
            lines.append(line.replace("$ROOT", str(root)))
    return "\n".join(lines)


def bench_text(path, header, netlist):
    """A project deck at the corner: the corner header first, then the cells and the deck, and the corner's
    .params once more at the end, because the last .param wins over the deck's own defaults."""
    path = ROOT / path
    title, body = path.read_text().split("\n", 1)
    corner = Path(header).read_text()
    parameters = [line for line in corner.splitlines() if line.lower().startswith(".param")]
    if not parameters:
        raise RuntimeError(f"{header} sets no .param, so it is not a corner header")
    return "\n".join([title, corner, f".include {netlist}", expand(body), *parameters, ".end", ""])
