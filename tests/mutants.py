import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PATCHES = ROOT / "tests/cases/mutants"
MODEL_TESTS = ("test_column_model.py", "test_noise_bench.py", "test_folding.py", "test_far_channel.py",
               "test_records.py", "test_crosstalk_model.py", "test_frequency_response.py", "test_sine.py",
               "test_datasheet_plots.py")
COPIED = ("model", "tests", "benches", "sim", "cells", "signoff")
WORKERS = 2


def copy_tree(target):
    """The parts of the tree that the model's tests read, without build output or caches."""
    ignore = shutil.ignore_patterns("__pycache__", ".pytest_cache", "*.pyc")
    for name in COPIED:
        shutil.copytree(ROOT / name, target / name, ignore=ignore)


def run_tests(folder):
    """Exit code of the model's tests in a copy of the tree."""
    command = [sys.executable, "-m", "pytest", "-q", "-x", "-p", "no:cacheprovider",
               *(f"tests/{name}" for name in MODEL_TESTS)]
    environment = dict(os.environ, PYTHONDONTWRITEBYTECODE="1", MPLBACKEND="Agg")
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, env=environment)
    return done.returncode, done.stdout + done.stderr


def first_line(patch):
    return patch.read_text().splitlines()[0]


def try_mutant(patch, scratch):
    """'killed', 'survived' or an error, for one patch applied to its own copy."""
    folder = scratch / patch.stem
    copy_tree(folder)
    applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "--no-backup-if-mismatch", "-i", str(patch)],
                             cwd=folder, capture_output=True, text=True)
    if applied.returncode != 0:
        return "does not apply", applied.stdout + applied.stderr
    code, output = run_tests(folder)
    shutil.rmtree(folder)
    if code == 0:
        return "survived", output
    if code in (1, 2):
        failed = re.findall(r"^(?:FAILED|ERROR) (\S+)", output, re.MULTILINE)
        return "killed", failed[0] if failed else output
    return f"pytest exit {code}", output


def main():
    patches = sorted(PATCHES.glob("*.patch"))
    if not patches:
        sys.exit(f"mutants: no patches under {PATCHES}")
    bad = [patch.name for patch in patches if not first_line(patch).startswith("Deliberate test bug:")]
    if bad:
        sys.exit(f"mutants: {', '.join(bad)} do not open with 'Deliberate test bug:'")

    with tempfile.TemporaryDirectory(prefix="mutants-") as scratch:
        scratch = Path(scratch)
        clean = scratch / "clean"
        copy_tree(clean)
        code, output = run_tests(clean)
        if code != 0:
            print(output[-3000:])
            sys.exit("mutants: the model's tests fail on the unmutated copy")
        with ThreadPoolExecutor(WORKERS) as pool:
            results = list(pool.map(lambda patch: try_mutant(patch, scratch), patches))

    survivors, errors = [], []
    for patch, (verdict, output) in zip(patches, results):
        print(f"{patch.stem}: {verdict}" + (f" by {output}" if verdict == "killed" else ""))
        if verdict == "survived":
            survivors.append(patch)
        elif verdict != "killed":
            errors.append(patch)
            print(output[-2000:])
    print(f"{len(patches) - len(survivors) - len(errors)} of {len(patches)} mutants killed, {len(survivors)} survive")
    for patch in survivors:
        print(f"survivor {patch.stem}: {first_line(patch)[len('Deliberate test bug: '):]}")
    if errors:
        sys.exit(f"mutants: {len(errors)} could not be judged: {', '.join(patch.stem for patch in errors)}")


if __name__ == "__main__":
    main()
