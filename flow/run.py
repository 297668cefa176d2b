import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
ROOT = FLOW_DIR.parent
THREADS = 2

# Each corner is timed with its own Liberty alone, the same files as CORNERS in the configuration.
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

VIOLATION = re.compile(r"^\s*violation type:", re.MULTILINE)
FIGURE = re.compile(r"^(setup|hold)_slack_ns = (\S+)\s*$", re.MULTILINE)


class FlowError(Exception):
    pass


def route_violations(report, metrics):
    if not report.is_file():
        raise FlowError(f"no routing report at {report}")
    text = report.read_text()
    count = len(VIOLATION.findall(text))
    if count == 0 and text.strip():
        raise FlowError(f"{report} is not empty but lists no violation")

    # The detailed router leaves an empty report when it is clean, so its own count must agree.
    try:
        stage = json.loads(metrics.read_text())
        metric = stage["detailedroute__route__drc_errors"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise FlowError(f"no violation count in {metrics}: {error}") from None
    if not isinstance(metric, int) or isinstance(metric, bool):
        raise FlowError(f"violation count in {metrics} is not an integer: {metric!r}")
    if metric != count:
        raise FlowError(f"{report} lists {count} violations, {metrics} counts {metric}")
    return count


def worst_slack(log):
    found = {}
    for kind, text in FIGURE.findall(log):
        if kind in found:
            raise FlowError(f"{kind} slack printed twice")
        try:
            value = float(text)
        except ValueError:
            raise FlowError(f"{kind} slack is not a number: {text}") from None
        # OpenSTA gives an unconstrained design a slack of about 1e30.
        if not abs(value) < 1e6:
            raise FlowError(f"{kind} slack {text} means nothing was timed")
        found[kind] = value
    missing = {"setup", "hold"} - found.keys()
    if missing:
        raise FlowError(f"no {' or '.join(sorted(missing))} slack in the timing log")
    return min(found.values())


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise FlowError(f"{name} is not on PATH")
    return path


def platform_file(*parts):
    path = Path(os.environ.get("FLOW_HOME", ""), "platforms", "ihp-sg13g2", *parts)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path


def run_logged(command, log, cwd, env=None):
    with open(log, "w") as stream:
        status = subprocess.run(command, cwd=cwd, env=env, stdout=stream, stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = log.read_text().splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"{command[0]} exited with {status}, see {log}")


def stock_flow(run_dir):
    """Runs the stock flow on the sequencer in run_dir/orfs and returns its results, reports and logs folders
    and its wall time."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the ORFS flow")
    flow_home = Path(flow_home).resolve()
    work = run_dir / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # The flow stops at its final report and GDS; its own lvs target fails as installed.
    start = time.monotonic()
    make = [
        "make", "-f", str(flow_home / "Makefile"),
        f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
        f"FLOW_HOME={flow_home}",
        f"WORK_HOME={work}",
        f"NUM_CORES={THREADS}",
        f"OPENROAD_EXE={tool('openroad')}",
        f"OPENSTA_EXE={tool('sta')}",
        f"YOSYS_EXE={tool('yosys')}",
        "finish",
    ]
    # The flow's GUI saves its images through a runtime folder, which is kept in the run folder too.
    runtime = work / "runtime"
    runtime.mkdir(mode=0o700)
    run_logged(make, run_dir / "flow.log", work, dict(os.environ, XDG_RUNTIME_DIR=str(runtime)))
    seconds = time.monotonic() - start

    stage = Path("ihp-sg13g2") / "sequencer" / "base"
    return work / "results" / stage, work / "reports" / stage, work / "logs" / stage, seconds


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()

    # STOCK FLOW
    results, reports, logs, flow_seconds = stock_flow(run_dir)
    violations = route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.json")

    # SIGN-OFF TIMING
    slack = {}
    for corner, liberty in LIBERTY.items():
        env = dict(os.environ,
                   LIBERTY_FILE=str(platform_file("lib", liberty)),
                   RESULTS_DIR=str(results),
                   SDC_FILE=str(FLOW_DIR / "constraint.sdc"))
        log = run_dir / f"timing_{corner}.log"
        run_logged([tool("sta"), "-no_init", "-no_splash", "-threads", str(THREADS), "-exit",
                    str(FLOW_DIR / "timing.tcl")], log, run_dir / "orfs", env)
        slack[corner] = worst_slack(log.read_text())

    children = os.times()
    print(f"route_violations = {violations}")
    print(f"slack_slow_ns = {slack['slow']:.4f}")
    print(f"slack_fast_ns = {slack['fast']:.4f}")
    print(f"flow_wall_s = {flow_seconds:.1f}")
    print(f"cpu_s = {children.children_user + children.children_system:.1f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
