import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from sim import sequencer_bench

ROOT = Path(__file__).resolve().parent.parent


def test_a_count_is_read_among_other_lines():
    text = "checks = 8925\nmismatch at 1.0 ns\nfailures = 3\ntb.sv:1: $finish called\n"
    assert sequencer_bench.read_count(text, "failures") == 3
    assert sequencer_bench.read_count(text, "checks") == 8925


def test_a_prefixed_name_is_not_taken():
    with pytest.raises(RuntimeError, match="0 times"):
        sequencer_bench.read_count("coverage_failures = 0\n", "failures")


@pytest.mark.parametrize("text", ["", "failures =\n", "failures = x\n", "failures = 1.5\n", "failures = -1\n"])
def test_a_missing_or_garbled_count_fails(text):
    with pytest.raises(RuntimeError):
        sequencer_bench.read_count(text, "failures")


def test_a_count_printed_twice_fails():
    with pytest.raises(RuntimeError, match="2 times"):
        sequencer_bench.read_count("failures = 0\nfailures = 4\n", "failures")


# WHOLE BENCH ON A COPY OF THE SOURCES

def copy_sources(folder):
    for part in ("rtl", "tb"):
        shutil.copytree(ROOT / part, folder / part)
    return folder


def run_bench(folder):
    return subprocess.run([sys.executable, "-m", "sim.sequencer_bench"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "PYTHONPATH": str(ROOT), "SIGNOFF_DIR": str(folder / "run")})


def test_the_sequencer_passes(tmp_path):
    ran = run_bench(copy_sources(tmp_path))
    assert ran.returncode == 0, ran.stderr
    assert sequencer_bench.read_count(ran.stdout, "failures") == 0
    assert sequencer_bench.read_count(ran.stdout, "unknown_after_reset") == 0


def test_a_swapped_edge_is_caught(tmp_path):
    folder = copy_sources(tmp_path)
    source = folder / "rtl/sequencer.sv"
    text = source.read_text()
    edge = ".CLK  (clk_inverted),"
    assert text.count(edge) == 1
    source.write_text(text.replace(edge, ".CLK  (clk),"))
    ran = run_bench(folder)
    assert ran.returncode == 0, ran.stderr
    assert sequencer_bench.read_count(ran.stdout, "failures") > 100


def test_a_register_without_reset_is_caught(tmp_path):
    folder = copy_sources(tmp_path)
    source = folder / "rtl/sequencer.sv"
    text = source.read_text()
    reset = "if (!rst_n) fall_half <= '0;"
    assert text.count(reset) == 1
    source.write_text(text.replace(reset, "if (1'b0) fall_half <= '0;"))
    ran = run_bench(folder)
    assert ran.returncode == 0, ran.stderr
    assert sequencer_bench.read_count(ran.stdout, "unknown_after_reset") == 16


def test_a_source_that_does_not_compile_fails(tmp_path):
    folder = copy_sources(tmp_path)
    source = folder / "tb/sequencer_reset_tb.sv"
    source.write_text(source.read_text().replace("endmodule", ""))
    ran = run_bench(folder)
    assert ran.returncode != 0
    assert "iverilog failed" in ran.stderr
    assert "unknown_after_reset =" not in ran.stdout


def test_a_bench_that_stops_early_fails(tmp_path):
    folder = copy_sources(tmp_path)
    source = folder / "tb/sequencer_tb.sv"
    text = source.read_text()
    report = '        $display("checks = %0d", checks);'
    assert text.count(report) == 1
    source.write_text(text.replace(report, '        $fatal(1, "stopped");'))
    ran = run_bench(folder)
    assert ran.returncode != 0
    assert "exit code" in ran.stderr
    assert "failures =" not in ran.stdout
