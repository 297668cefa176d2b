import argparse
import tomllib
from pathlib import Path

from model.spice import link_cosim

ROOT = Path(__file__).resolve().parent.parent
SECTIONS = {"cornerMOSlv.lib": "mos_{process}", "cornerMOShv.lib": "mos_{process}",
            "cornerCAP.lib": "cap_{cap}", "cornerRES.lib": "res_{res}"}


def corner(name):
    limits = tomllib.loads((ROOT / "signoff/column.limits.toml").read_text())
    for entry in limits["corner"]:
        if entry["name"] == name:
            return entry
    raise SystemExit(f"no corner named {name} in the limits file")


def cells():
    config = tomllib.loads((ROOT / "signoff/column.toml").read_text())
    pattern = config["library"]["schematic"]
    return [ROOT / pattern.replace("{cell}", cell) for cell in config["library"]["cells"]]


def inline(path):
    """The file with $ROOT filled in and the project's own .include files written out in place."""
    lines = []
    for line in Path(path).read_text().replace("$ROOT", str(ROOT)).split("\n"):
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and Path(words[1]).is_relative_to(ROOT):
            lines.append(inline(words[1]))
        else:
            lines.append(line)
    return "\n".join(lines)


def deck(bench, name):
    entry = corner(name)
    parts = {"process": entry["process"], "cap": entry.get("cap", "typ"), "res": entry.get("res", "typ")}
    title, body = inline(ROOT / bench).split("\n", 1)
    lines = [f"{title} ({name}, by hand)"]
    lines += [f".lib {library} {section.format(**parts)}" for library, section in SECTIONS.items()]
    lines += [f".include {path}" for path in cells()]
    lines += [f".temp {entry['temp']}", body.replace(".end\n", "").rstrip()]
    lines += [f".param vdd={entry['vdd']}"] + [f".param {key}={value}" for key, value in entry.get("params", {}).items()]
    return "\n".join(lines) + "\n.end\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench")
    parser.add_argument("out")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    out = Path(args.out)
    out.write_text(link_cosim(deck(args.bench, args.corner), out.parent))


if __name__ == "__main__":
    main()
