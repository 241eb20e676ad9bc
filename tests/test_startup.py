import numpy as np
import pytest

from dighop import clock
from dighop.benches import startup

VDD = 1.8
STEP = 0.5e-9


def write_run(folder, lengths, codes):
    """A startup.txt with CLK rising at the start of each period and T set 10 ns before it."""
    starts = np.concatenate([[1e-6], 1e-6 + np.cumsum(lengths)])
    time = np.arange(0, starts[-1] + 100e-9, STEP)
    clk = np.zeros_like(time)
    for start, length in zip(starts[:-1], lengths):
        clk[(time >= start) & (time < start + length / 3)] = VDD
    clk[time >= starts[-1]] = VDD
    bits = np.zeros((7, time.size))
    for start, code in zip(starts[:-1], codes):
        for k, bit in enumerate(clock.thermometer(code)):
            bits[k, time >= start - 10e-9] = bit * VDD
    columns = [time, clk, VDD - clk, np.zeros_like(time)] + list(bits)
    names = ["time", "v(clk)", "v(dis)", "v(fixed)"] + [f"v(t{k})" for k in range(7)]
    with open(folder / "startup.txt", "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in np.array(columns).T:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return starts


def run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    startup.main()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return float(figures["settle_us"])


HOPS = [6, 1, 4, 0, 7, 2, 5, 3, 6, 1, 4, 0, 7, 2, 5, 3]


def nominal(code):
    return 1e-6 / clock.frequency_mhz(code)


def test_settles_at_the_first_good_period(tmp_path, monkeypatch, capsys):
    # three slow periods that already hop, then every period at its code's length
    codes = [3, 5, 1] + HOPS
    lengths = [3e-6, 800e-9, 500e-9] + [nominal(code) for code in HOPS]
    starts = write_run(tmp_path, lengths, codes)
    assert run(tmp_path, monkeypatch, capsys) == pytest.approx(starts[3] * 1e6, abs=2e-3)


def test_settled_clock_counts_only_once_it_hops(tmp_path, monkeypatch, capsys):
    codes = [3, 3, 3, 3, 3] + HOPS
    lengths = [3e-6] + [nominal(3)] * 4 + [nominal(code) for code in HOPS]
    starts = write_run(tmp_path, lengths, codes)
    assert run(tmp_path, monkeypatch, capsys) == pytest.approx(starts[5] * 1e6, abs=2e-3)


def test_clock_that_never_hops_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, [3e-6] + [nominal(3)] * 16, [3] * 17)
    with pytest.raises(SystemExit, match="never settled"):
        run(tmp_path, monkeypatch, capsys)


def test_too_few_periods_fail(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, [3e-6, nominal(3), nominal(6)], [3, 3, 6])
    with pytest.raises(SystemExit, match="periods"):
        run(tmp_path, monkeypatch, capsys)


def test_missing_waveform_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(FileNotFoundError):
        run(tmp_path, monkeypatch, capsys)
