import numpy as np
import pytest

from measure.waveform import MeasureError, read
from synthetic import NS, RF_HZ, tone, uneven_time, write


def projected(tmp_path, scale):
    time = uneven_time(40 * NS)
    write(tmp_path / "tone.txt", time, v=scale * tone(time, 0.3, RF_HZ, np.radians(40)))
    return read(tmp_path / "tone.txt", ["v"]).project("v", RF_HZ, 30 * NS, 40 * NS)


def matches(amplitude, expected, phase_deg):
    phase_error = np.degrees(np.angle(amplitude * np.exp(-1j * np.radians(phase_deg))))
    return abs(abs(amplitude) - expected) < 0.01 * expected and abs(phase_error) < 3.0


def test_tone_amplitude_and_phase(tmp_path):
    amplitude = projected(tmp_path, 1.0)
    assert abs(amplitude) == pytest.approx(0.3, rel=0.01)
    assert matches(amplitude, 0.3, 40)


def test_doubled_or_inverted_tone_fails_the_check(tmp_path):
    assert not matches(projected(tmp_path, 2.0), 0.3, 40)
    assert not matches(projected(tmp_path, -1.0), 0.3, 40)


def test_mean_weights_uneven_steps(tmp_path):
    # dense samples in the low half would pull an unweighted mean down
    time = np.concatenate([np.linspace(0, 5 * NS, 5001), np.linspace(5.01 * NS, 10 * NS, 50)])
    write(tmp_path / "step.txt", time, v=np.where(time < 5 * NS, 0.0, 1.0))
    wave = read(tmp_path / "step.txt", ["v"])
    assert wave.mean("v", 0, 10 * NS) == pytest.approx(0.5, abs=0.01)


def test_window_outside_the_record(tmp_path):
    time = uneven_time(20 * NS)
    write(tmp_path / "short.txt", time, v=tone(time, 1.0, RF_HZ))
    with pytest.raises(MeasureError, match="not covered"):
        read(tmp_path / "short.txt", ["v"]).project("v", RF_HZ, 15 * NS, 25 * NS)


def test_nan_row(tmp_path):
    (tmp_path / "nan.txt").write_text("time v\n0 1\n1e-9 nan\n2e-9 1\n")
    with pytest.raises(MeasureError, match="NaN"):
        read(tmp_path / "nan.txt", ["v"])
