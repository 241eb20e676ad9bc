import numpy as np
import pytest

from dighop import waveform


def square(period, duty, cycles, rise=1e-9, step=1e-10, start=0.0):
    time = np.arange(0, period * cycles, step) + start
    phase = np.mod(time - start, period)
    high = duty * period
    value = np.clip(np.minimum(phase, high + rise - phase) / rise, 0, 1)
    return time, 1.8 * value


def test_rising_edges_of_a_known_clock():
    time, value = square(400e-9, 0.8, 10)
    edges = waveform.crossings(time, value, 0.9, +1)
    assert len(edges) == 10
    _, length = waveform.periods(edges)
    assert np.allclose(length, 400e-9, rtol=1e-6)
    assert edges[0] == pytest.approx(0.5e-9, abs=0.05e-9)


def test_falling_edges_differ_from_rising():
    time, value = square(400e-9, 0.8, 5)
    rising = waveform.crossings(time, value, 0.9, +1)
    falling = waveform.crossings(time, value, 0.9, -1)
    assert falling[0] - rising[0] == pytest.approx(320e-9, rel=1e-3)


def test_hysteresis_ignores_ringing():
    time = np.linspace(0, 10, 1001)
    value = np.where(time < 5, 0.0, 1.0) + 0.02 * np.sin(40 * time) * (time > 5)
    assert len(waveform.crossings(time, value, 0.99, +1)) > 1
    assert len(waveform.crossings(time, value, 0.99, +1, hysteresis=0.5)) == 1
    assert len(waveform.crossings(time, value, 0.5, +1, hysteresis=0.1)) == 1


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        waveform.crossings([0, 1], [0, 1], 0.5, 0)
    with pytest.raises(ValueError):
        waveform.crossings([0], [0], 0.5, 1)
    with pytest.raises(ValueError):
        waveform.periods([1.0])
    with pytest.raises(ValueError):
        waveform.emit("x", float("nan"))


def test_load_round_trip_and_garbled(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("time v(clk)\n0 0\n1e-9 1.8\n")
    data = waveform.load(str(good))
    assert list(data) == ["time", "v(clk)"]
    assert data["v(clk)"][1] == 1.8
    bad = tmp_path / "bad.txt"
    bad.write_text("time v(clk)\n0 0\n1e-9\n")
    with pytest.raises(ValueError):
        waveform.load(str(bad))
    with pytest.raises(FileNotFoundError):
        waveform.load(str(tmp_path / "none.txt"))
    backwards = tmp_path / "back.txt"
    backwards.write_text("time v\n1 0\n0 1\n")
    with pytest.raises(ValueError):
        waveform.load(str(backwards))
