import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

TIME_LINE = re.compile(r"^cpu_s\s*=\s*(\S+)\s*$")
LOGS = ("run.log", "command.log")


def run_seconds(log):
    """CPU seconds of one run, from the cpu_s figure that its deck or command prints last."""
    values = []
    for line in Path(log).read_text(errors="replace").splitlines():
        found = TIME_LINE.match(line.strip())
        if found:
            try:
                values.append(float(found.group(1)))
            except ValueError:
                raise RuntimeError(f"{log}: unreadable time line '{line.strip()}'") from None
    if not values:
        raise RuntimeError(f"{log}: no cpu_s line, so its deck does not end with sim/cpu_seconds.sh")
    return values[-1]


def bench_seconds(top):
    """CPU seconds summed over the runs of each bench, keyed by the run folder's parent."""
    totals, missing = defaultdict(float), []
    logs = sorted({path for pattern in LOGS for path in Path(top).rglob(pattern) if "spec" in path.parts})
    for log in logs:
        key = str(log.parent.parent.relative_to(top))
        try:
            seconds = run_seconds(log)
        except RuntimeError as error:
            missing.append(str(error))
            continue
        totals[key] += seconds
    return dict(totals), missing


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("top", nargs="?", default="build/signoff")
    args = parser.parse_args()
    totals, missing = bench_seconds(args.top)
    if not totals:
        sys.exit(f"no ngspice run logs under {args.top}")
    print(f"{'bench':60s} {'CPU s':>9s}")
    for key in sorted(totals):
        print(f"{key:60s} {totals[key]:9.0f}")
    total = sum(totals.values())
    print(f"{'sum':60s} {total:9.0f}  ({total / 60:.1f} core-minutes)")
    for line in missing:
        print(f"CPU time not recorded (the run stopped before its last line): {line}")


if __name__ == "__main__":
    main()
