import argparse
import csv
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ("sequencer", "flow")


def rows(config="signoff/column.toml"):
    """The rows of a configuration: its locked limits file first, then its own [[spec]] entries."""
    own = tomllib.loads((ROOT / config).read_text())
    locked = tomllib.loads((ROOT / own["include"]).read_text()) if "include" in own else {}
    return locked.get("spec", []) + own.get("spec", [])


def worst(row, values):
    """The value with the least margin to its limit (negative where it misses)."""
    if not values:
        return None

    def margin(item):
        value = item[1]
        return min(value - row.get("min", -1e300), row.get("max", 1e300) - value)

    return min(values, key=margin)


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts) + f" {row['unit']}"


def table(values_path, run, config="signoff/column.toml", schematic="schematic"):
    found = {}
    with open(values_path, newline="") as handle:
        for entry in csv.DictReader(handle):
            found.setdefault(entry["row"], []).append((entry["where"], float(entry["value"]), entry["netlist"]))
    lines = ["| row | limit | worst | corner | source | run |", "|---|---|---|---|---|---|"]
    for row in rows(config):
        pick = worst(row, found.get(row["name"], []))
        if pick is None:
            lines.append(f"| {row['name']} | {limit(row)} | not run | | | see signoff/pending |")
            continue
        where, value, netlist = pick
        if len(found[row["name"]]) > 1 and all(item[1] == value for item in found[row["name"]]):
            where = f"all {len(found[row['name']])} runs"
        netlist = {"schematic": schematic, "layout": "extracted core"}.get(netlist, netlist)
        bench = row["figure"].split(".")[0]
        source = {"noise": f"{netlist} .noise folded by the model", "model": "model",
                  "sequencer": "RTL in Icarus", "flow": "routed sequencer (OpenROAD, OpenSTA)"}.get(bench, netlist)
        if bench in LOGIC:
            where = "no corner"
        stretch = " (stretch)" if row.get("stretch") else ""
        lines.append(f"| {row['name']}{stretch} | {limit(row)} | {value:.4g} | {where} | {source} | {run} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("values", help="spec/values.csv of a sign-off run")
    parser.add_argument("--run", required=True, help="words that name the run")
    parser.add_argument("--config", default="signoff/column.toml")
    parser.add_argument("--schematic", default="schematic", help="words for a run that signoff calls schematic")
    args = parser.parse_args()
    print(table(args.values, args.run, args.config, args.schematic))


if __name__ == "__main__":
    main()
