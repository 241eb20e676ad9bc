import numpy as np
import pytest

from dighop import clock
from dighop.benches import startup

VDD = 1.8
STEP = 0.5e-9


def write_run(folder, lengths, codes, again=None, gap=2e-6):
    """A startup.txt with CLK rising at the start of each period and T set 10 ns before it.

    again holds the lengths and codes of the periods after EN has been low for `gap`.
    """
    segments = [(lengths, codes)] + ([again] if again else [])
    first = 1e-6
    pieces, en_low = [], []
    for segment_lengths, segment_codes in segments:
        starts = np.concatenate([[first], first + np.cumsum(segment_lengths)])
        pieces.append((starts, segment_lengths, segment_codes))
        en_low.append((starts[-1] + 50e-9, starts[-1] + gap))
        first = starts[-1] + gap + 10e-9
    time = np.arange(0, first + 100e-9, STEP)
    clk = np.zeros_like(time)
    en = np.full_like(time, VDD)
    bits = np.zeros((7, time.size))
    for starts, segment_lengths, segment_codes in pieces:
        for start, length in zip(starts[:-1], segment_lengths):
            clk[(time >= start) & (time < start + length / 3)] = VDD
        for start, code in zip(starts[:-1], segment_codes):
            for k, bit in enumerate(clock.thermometer(code)):
                bits[k, time >= start - 10e-9] = bit * VDD
    for low, high in en_low[:len(segments) - 1] or [en_low[0]]:
        en[(time >= low) & (time < high)] = 0
    # supply current: 30 uA running, 12 uA stopped (ngspice's sign, into the source)
    supply = np.where(en > VDD / 2, -30e-6, -12e-6)
    columns = [time, clk, VDD - clk, en, np.zeros_like(time)] + list(bits) + [supply]
    names = ["time", "v(clk)", "v(dis)", "v(en)", "v(fixed)"] + [f"v(t{k})" for k in range(7)]
    names.append("i(Vdd)")
    with open(folder / "startup.txt", "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in np.array(columns).T:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return [starts for starts, _, _ in pieces]


def figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    startup.main()
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def run(tmp_path, monkeypatch, capsys):
    return figures(tmp_path, monkeypatch, capsys)["settle_us"]


HOPS = [6, 1, 4, 0, 7, 2, 5, 3, 6, 1, 4, 0, 7, 2, 5, 3]
CLEAN = ([1e-6 / clock.frequency_mhz(3)] + [1e-6 / clock.frequency_mhz(code) for code in HOPS], [3] + HOPS)


def nominal(code):
    return 1e-6 / clock.frequency_mhz(code)


def test_settles_at_the_first_good_period(tmp_path, monkeypatch, capsys):
    # three slow periods that already hop, then every period at its code's length
    codes = [3, 5, 1] + HOPS
    lengths = [3e-6, 800e-9, 500e-9] + [nominal(code) for code in HOPS]
    starts = write_run(tmp_path, lengths, codes, again=CLEAN)
    assert run(tmp_path, monkeypatch, capsys) == pytest.approx(starts[0][3] * 1e6, abs=2e-3)


def test_settled_clock_counts_only_once_it_hops(tmp_path, monkeypatch, capsys):
    codes = [3, 3, 3, 3, 3] + HOPS
    lengths = [3e-6] + [nominal(3)] * 4 + [nominal(code) for code in HOPS]
    starts = write_run(tmp_path, lengths, codes, again=CLEAN)
    assert run(tmp_path, monkeypatch, capsys) == pytest.approx(starts[0][5] * 1e6, abs=2e-3)


def test_a_slow_restart_from_en_sets_the_figure(tmp_path, monkeypatch, capsys):
    # power-up settles after 1 us, the restart only after two slow periods of 4 us
    slow = ([4e-6, 4e-6] + CLEAN[0], [3, 5] + CLEAN[1])
    starts = write_run(tmp_path, CLEAN[0], CLEAN[1], again=slow)
    restart_at = starts[1][0] - 10e-9
    assert run(tmp_path, monkeypatch, capsys) == pytest.approx((starts[1][2] - restart_at) * 1e6, abs=2e-3)


def test_clock_that_never_hops_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, [3e-6] + [nominal(3)] * 16, [3] * 17, again=CLEAN)
    with pytest.raises(SystemExit, match="never settled"):
        run(tmp_path, monkeypatch, capsys)


def test_too_few_periods_fail(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, [3e-6, nominal(3), nominal(6)], [3, 3, 6], again=CLEAN)
    with pytest.raises(SystemExit, match="periods"):
        run(tmp_path, monkeypatch, capsys)


def test_run_without_a_restart_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, CLEAN[0], CLEAN[1])
    with pytest.raises(SystemExit, match="EN|periods came after"):
        run(tmp_path, monkeypatch, capsys)


def test_missing_waveform_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(FileNotFoundError):
        run(tmp_path, monkeypatch, capsys)


def test_first_edges_and_stopped_current(tmp_path, monkeypatch, capsys):
    starts = write_run(tmp_path, CLEAN[0], CLEAN[1], again=CLEAN, gap=3e-6)
    found = figures(tmp_path, monkeypatch, capsys)
    assert found["power_on_first_clk_us"] == pytest.approx(1.0, abs=1e-3)
    assert found["en_to_first_clk_ns"] == pytest.approx(10.0, abs=1.0)
    assert found["stopped_supply_ua"] == pytest.approx(12.0, rel=1e-3)
    assert starts[1][0] > starts[0][-1] + 3e-6


def test_a_run_without_the_supply_current_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, CLEAN[0], CLEAN[1], again=CLEAN)
    path = tmp_path / "startup.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
    with pytest.raises(SystemExit):
        figures(tmp_path, monkeypatch, capsys)
