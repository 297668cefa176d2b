import os
import re
import resource
import subprocess
import sys
from pathlib import Path

RTL = ["rtl/sequencer.sv", "rtl/sequencer_cosim.sv", "rtl/clock_gate_model.v"]

# testbench top, its source and the figure that it prints
BENCHES = [
    ("sequencer_tb", "tb/sequencer_tb.sv", "failures"),
    ("sequencer_reset_tb", "tb/sequencer_reset_tb.sv", "unknown_after_reset"),
]


def read_count(text, name):
    """The one non-negative integer that a simulation printed as 'name = N'."""
    values = re.findall(rf"^{re.escape(name)}\s*=\s*(.*?)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise RuntimeError(f"'{name}' printed {len(values)} times, not once")
    if not re.fullmatch(r"\d+", values[0]):
        raise RuntimeError(f"'{name}' is not a count: '{values[0]}'")
    return int(values[0])


def simulate(top, source, folder):
    """Compiles one testbench with the RTL from source, runs it in the folder and returns its output."""
    image = folder / f"{top}.vvp"
    log = folder / f"{top}.log"
    built = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image), *RTL, source],
                           capture_output=True, text=True)
    if built.returncode != 0:
        log.write_text(built.stdout + built.stderr)
        raise RuntimeError(f"iverilog failed on {top}:\n{built.stdout}{built.stderr}")

    # vvp returns non-zero after a $fatal or a crash
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    log.write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise RuntimeError(f"{top} stopped with exit code {ran.returncode}:\n{ran.stdout[-2000:]}{ran.stderr}")
    return ran.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/sequencer")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    figures = {}
    try:
        for top, source, name in BENCHES:
            output = simulate(top, source, folder)
            if read_count(output, "checks") == 0:
                raise RuntimeError(f"{top} checked nothing")
            figures[name] = read_count(output, name)
    except (RuntimeError, OSError) as error:
        sys.exit(f"sequencer bench: {error}")

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    print(f"logs in {folder}")


if __name__ == "__main__":
    main()
