import numpy as np
import pytest

from model import sine
from model.far_channel import FRAME_S

GAIN = 9.0
AMPLITUDE = 5e-3


def waves(stop=505e-6, gain=GAIN, source_amplitude=AMPLITUDE):
    time = np.arange(0, stop, 50e-9)
    frame = np.where(((time - 1.25e-6) % FRAME_S) < 3.125e-6, 1.2, 0.0)
    frame[time < 1.25e-6] = 0.0
    started = time >= sine.START_S
    source = np.where(started, source_amplitude * np.sin(2 * np.pi * sine.TONE_HZ * (time - sine.START_S)), 0.0)
    delay = 12e-6
    output = 0.35 + 4e-3 * time / stop - gain * AMPLITUDE * np.sin(2 * np.pi * sine.TONE_HZ * (time - sine.START_S - delay))
    return time, output, frame, source


def write(path, time, output, frame, source):
    np.savetxt(path, np.column_stack([time, output, time, frame, time, source]))


def test_frame_starts_are_interpolated():
    time, _, frame, _ = waves()
    starts = sine.frame_starts(time, frame)
    assert starts[:3] == pytest.approx([1.25e-6, 26.25e-6, 51.25e-6], abs=60e-9)


def test_gain_of_a_known_record(tmp_path):
    write(tmp_path / "sine_waves.dat", *waves())
    time, output, frame, source = sine.read_waves(tmp_path / "sine_waves.dat")
    reads = sine.read_times(sine.frame_starts(time, frame))
    assert len(reads) == sine.FRAMES
    assert reads[0] == pytest.approx(sine.START_S + 3 * FRAME_S + 1e-6, abs=60e-9)
    ratio, amplitude = sine.gain(time, output, source, reads)
    assert amplitude == pytest.approx(AMPLITUDE, rel=1e-3)
    assert 20 * np.log10(ratio) == pytest.approx(20 * np.log10(GAIN), abs=0.01)


def test_gain_refers_to_the_source_amplitude():
    time, output, frame, source = waves(source_amplitude=2 * AMPLITUDE)
    reads = sine.read_times(sine.frame_starts(time, frame))
    ratio, _ = sine.gain(time, output, source, reads)
    assert ratio == pytest.approx(GAIN / 2, rel=1e-3)


def test_a_short_record_fails():
    time, output, frame, source = waves(stop=300e-6)
    with pytest.raises(RuntimeError, match="frames"):
        sine.read_times(sine.frame_starts(time, frame))


def test_a_quiet_source_fails():
    time, output, frame, source = waves()
    reads = sine.read_times(sine.frame_starts(time, frame))
    with pytest.raises(RuntimeError, match="no tone"):
        sine.gain(time, output, 0 * source, reads)


def test_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(RuntimeError, match="missing"):
        sine.read_waves(tmp_path / "sine_waves.dat")
    (tmp_path / "bad.dat").write_text("0 1 0 2\n")
    with pytest.raises(RuntimeError):
        sine.read_waves(tmp_path / "bad.dat")
    with pytest.raises(RuntimeError, match="cpu_s"):
        sine.cpu_seconds(tmp_path / "sine.log")
