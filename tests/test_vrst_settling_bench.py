import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches/vrst_settling.sp"
CASES = ["up_rec", "down_rec", "up_fast", "down_fast"]
TKICK = 2.5e-6
BEFORE = 0.6


def control():
    text = DECK.read_text()
    start, end = text.index(".control"), text.index(".endc") + len(".endc")
    return text[start:end]


def vrst(kick_mv, settle_ns, final_uv):
    """VRST that holds BEFORE, jumps by the kick, and lands at its final offset after settle_ns."""
    jump = TKICK + 1e-9
    land = TKICK + settle_ns * 1e-9
    points = [(0, BEFORE), (TKICK, BEFORE), (jump, BEFORE + kick_mv * 1e-3), (land - 0.2e-9, BEFORE + kick_mv * 1e-3),
              (land, BEFORE + final_uv * 1e-6), (4e-6, BEFORE + final_uv * 1e-6)]
    return " ".join(f"{time:.5g} {volts:.9g}" for time, volts in points)


def run(tmp_path, waves):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is missing")
    lines = ["* vrst_settling measurement on known waveforms"]
    for case, wave in zip(CASES, waves):
        lines.append(f"v_{case} vrst_{case} 0 pwl({vrst(*wave)})")
        lines.append(f"vint_{case} int_{case} 0 {BEFORE + (0.15 if case.startswith('up') else -0.15)}")
        lines.append(f"r_{case} vrst_{case} 0 1meg")
        lines.append(f"rint_{case} int_{case} 0 1meg")
    lines += [control(), ".end", ""]
    deck = tmp_path / "known.sp"
    deck.write_text("\n".join(lines))
    environment = dict(os.environ, ROOT=str(ROOT))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, env=environment, timeout=300)
    figures = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", result.stdout, re.MULTILINE))
    if result.returncode != 0 or "settle_ns" not in figures:
        pytest.fail(f"the measurement did not run:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return {name: float(number) for name, number in figures.items()}


def test_each_case_settles_against_the_value_before_the_kick(tmp_path):
    figures = run(tmp_path, [(-10, 30, 50), (20, 40, -150), (-10, 20, 30), (15, 10, -20)])
    assert figures["kick_mv_up_rec"] == pytest.approx(-10, abs=0.01)
    assert figures["settle_ns_up_rec"] == pytest.approx(30, abs=1)
    assert figures["settle_ns_down_fast"] == pytest.approx(10, abs=1)
    assert figures["sample_error_uv_up_rec"] == pytest.approx(50, abs=1)
    assert figures["sample_error_uv_down_rec"] == pytest.approx(-150, abs=1)
    assert figures["settle_ns"] == pytest.approx(40, abs=1)
    assert figures["sample_error_uv"] == pytest.approx(150, abs=1)


def test_worst_is_picked_from_the_last_case(tmp_path):
    figures = run(tmp_path, [(-10, 40, -80), (20, 20, 30), (-10, 10, 20), (15, 45, 140)])
    assert figures["settle_ns"] == pytest.approx(45, abs=1)
    assert figures["sample_error_uv"] == pytest.approx(140, abs=1)


def test_a_tail_outside_the_band_never_settles(tmp_path):
    # 120 uV off with a 100 uV band: a reference taken at the end of the phase would call it settled
    figures = run(tmp_path, [(-10, 20, 120), (20, 20, 30), (-10, 10, 20), (15, 10, -20)])
    assert figures["settle_ns_up_rec"] > 150
    assert figures["settle_ns"] > 150
    assert figures["sample_error_uv"] == pytest.approx(120, abs=1)
