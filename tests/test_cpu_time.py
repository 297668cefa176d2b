import pytest

from sim import cpu_time


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_runs_add_up_by_bench(tmp_path):
    write(tmp_path / "column/spec/gain/tt/run.log", "x = 1\ncpu_s = 12.5\n")
    write(tmp_path / "column/spec/gain/ss_hot/run.log", "cpu_s = 7.5E+01\n")
    write(tmp_path / "column/spec/noise/tt/command.log", "cpu_s = 2\n")
    totals, missing = cpu_time.bench_seconds(tmp_path)
    assert totals == {"column/spec/gain": pytest.approx(87.5), "column/spec/noise": pytest.approx(2.0)}
    assert missing == []


def test_the_last_time_line_of_a_run_counts(tmp_path):
    write(tmp_path / "a/b/c/run.log", "cpu_s = 3\ncpu_s = 40\n")
    assert cpu_time.run_seconds(tmp_path / "a/b/c/run.log") == 40


def test_a_run_without_its_time_is_listed(tmp_path):
    write(tmp_path / "column/spec/hpf/tt/run.log", "corner_hz = 0.2\n")
    totals, missing = cpu_time.bench_seconds(tmp_path)
    assert totals == {}
    assert len(missing) == 1 and "cpu_seconds" in missing[0]


def test_a_garbled_time_fails(tmp_path):
    write(tmp_path / "run.log", "cpu_s = 1.2.3\n")
    with pytest.raises(RuntimeError, match="unreadable"):
        cpu_time.run_seconds(tmp_path / "run.log")
