import numpy as np
import pytest

from dighop.benches import comp_noise


def write_rows(path, columns, *rows):
    lines = [" " + " ".join(columns)] + [" " + " ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_sweep(folder, low, high, rising):
    saw = np.linspace(low, high, 41)
    middle = (low + high) / 2
    out = 1.8 / (1 + np.exp(-(saw - middle) / 0.005))
    if not rising:
        out = 1.8 - out
    write_rows(folder / comp_noise.SWEEP_FILE, ["v-sweep", "v(out)", "v(load)"], *zip(saw, out, 1.8 - out))


def write_trip(folder, saw, out=0.90, load=0.91):
    write_rows(folder / comp_noise.TRIP_FILE, ["vdd", "v(saw)", "v(out)", "v(load)"], [1.8, saw, out, load])


def write_noise(folder, output, gain, low=10, high=1e11, points=201):
    frequency = np.logspace(np.log10(low), np.log10(high), points)
    write_rows(folder / comp_noise.NOISE_FILE, ["frequency", "onoise_spectrum", "inoise_spectrum"],
               *((f, output, output / gain) for f in frequency))


def comparator_hi(folder, output=1e-5, gain=1000):
    write_sweep(folder, 0.9, 1.1, rising=True)
    write_trip(folder, 1.002)
    write_noise(folder, output, gain)


def test_code0_slope():
    # 1.25 * 0.7 V * 2.125 MHz
    assert comp_noise.ramp_slope() == pytest.approx(1.859375e6, rel=1e-9)


def test_known_input_noise_and_jitter(tmp_path):
    # 10 uV/sqrt(Hz) at the output over 100 kHz to 10 GHz is 1 V rms, so 1 mV at the input
    comparator_hi(tmp_path)
    results = comp_noise.figures(tmp_path, "comp_hi", 1.8)
    assert results["gain"] == pytest.approx(1000, rel=1e-6)
    assert results["trip_v"] == pytest.approx(1.002)
    assert results["input_noise_mv"] == pytest.approx(1.0, rel=1e-3)
    assert results["jitter_ps"] == pytest.approx(537.8, rel=1e-3)


def test_doubled_gain_halves_the_input_noise(tmp_path):
    comparator_hi(tmp_path, gain=2000)
    results = comp_noise.figures(tmp_path, "comp_hi", 1.8)
    assert results["input_noise_mv"] == pytest.approx(0.5, rel=1e-3)
    assert results["jitter_ps"] == pytest.approx(268.9, rel=1e-3)


def test_polarity_in_both_orders(tmp_path):
    write_sweep(tmp_path, 0.9, 1.1, rising=True)
    assert comp_noise.polarity(tmp_path / comp_noise.SWEEP_FILE) == 1
    write_sweep(tmp_path, 0.9, 1.1, rising=False)
    assert comp_noise.polarity(tmp_path / comp_noise.SWEEP_FILE) == -1


def test_output_moving_the_wrong_way_fails(tmp_path):
    comparator_hi(tmp_path)
    write_sweep(tmp_path, 0.9, 1.1, rising=False)
    with pytest.raises(ValueError, match="wrong way"):
        comp_noise.figures(tmp_path, "comp_hi", 1.8)

    write_sweep(tmp_path, 0.25, 0.35, rising=True)
    write_trip(tmp_path, 0.31)
    with pytest.raises(ValueError, match="wrong way"):
        comp_noise.figures(tmp_path, "comp_lo", 1.8)
    write_sweep(tmp_path, 0.25, 0.35, rising=False)
    assert comp_noise.figures(tmp_path, "comp_lo", 1.8)["trip_v"] == pytest.approx(0.31)


def test_sweep_without_a_crossing_fails(tmp_path):
    saw = np.linspace(0.9, 1.1, 21)
    write_rows(tmp_path / comp_noise.SWEEP_FILE, ["v-sweep", "v(out)", "v(load)"],
               *zip(saw, np.full_like(saw, 0.1), np.full_like(saw, 1.7)))
    with pytest.raises(ValueError, match="does not cross"):
        comp_noise.polarity(tmp_path / comp_noise.SWEEP_FILE)


def test_trip_point_off_either_threshold_fails(tmp_path):
    path = tmp_path / comp_noise.TRIP_FILE
    write_trip(tmp_path, 1.002, out=1.75, load=0.05)
    with pytest.raises(ValueError, match="not found"):
        comp_noise.trip(path, 1.8, 1.0)
    write_trip(tmp_path, 1.2)
    with pytest.raises(ValueError, match="far from"):
        comp_noise.trip(path, 1.8, 1.0)


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    comparator_hi(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    comp_noise.main(["comp_hi"])
    printed = capsys.readouterr().out
    assert "jitter_ps = 537.8" in printed
    assert "input_noise_mv = 0.99999" in printed


@pytest.mark.parametrize("missing", [comp_noise.SWEEP_FILE, comp_noise.TRIP_FILE, comp_noise.NOISE_FILE])
def test_missing_file_exits_non_zero(tmp_path, monkeypatch, missing):
    comparator_hi(tmp_path)
    (tmp_path / missing).unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(SystemExit) as exit_info:
        comp_noise.main(["comp_hi"])
    assert exit_info.value.code not in (0, None)


def test_garbled_noise_file_exits_non_zero(tmp_path, monkeypatch):
    comparator_hi(tmp_path)
    (tmp_path / comp_noise.NOISE_FILE).write_text(" frequency onoise_spectrum\n 1e1 1e-5\n 1e11 1e-5\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(SystemExit) as exit_info:
        comp_noise.main(["comp_hi"])
    assert exit_info.value.code not in (0, None)


@pytest.mark.parametrize("argv", [[], ["comp_mid"], ["comp_hi", "comp_lo"]])
def test_unknown_comparator_exits_non_zero(argv):
    with pytest.raises(SystemExit) as exit_info:
        comp_noise.main(argv)
    assert exit_info.value.code not in (0, None)


def test_missing_supply_exits_non_zero(tmp_path, monkeypatch):
    comparator_hi(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(SystemExit) as exit_info:
        comp_noise.main(["comp_hi"])
    assert exit_info.value.code not in (0, None)
