import numpy as np
import pytest

from dighop import waveform
from dighop.benches import dac

CODES = np.arange(32)


def ideal(unit=1.0, base=36.63):
    return (base + CODES) * unit


def test_ideal_dac_gives_its_range_and_steps():
    figures = dac.trim_figures(CODES, ideal(0.178e-6))
    assert figures["range_low_pct"] == pytest.approx(-30.40, abs=0.01)
    assert figures["range_high_pct"] == pytest.approx(28.50, abs=0.01)
    assert figures["step_max_pct"] == pytest.approx(1.900, abs=0.001)
    assert figures["step_min_pct"] == pytest.approx(1.900, abs=0.001)


@pytest.mark.parametrize("code", [3, 27])
def test_largest_and_smallest_steps_are_found_wherever_they_sit(code):
    current = ideal()
    current[code:] += 0.5   # step code-1 -> code is 1.5 units
    other = 31 - code
    current[other:] -= 0.25  # step other-1 -> other is 0.75 units
    figures = dac.trim_figures(CODES, current)
    reference = current[16]
    assert figures["step_max_pct"] == pytest.approx(150 / reference, rel=1e-9)
    assert figures["step_min_pct"] == pytest.approx(75 / reference, rel=1e-9)


def test_a_missing_code_is_negative_step():
    current = ideal()
    current[16:] -= 1.5
    assert dac.trim_figures(CODES, current)["step_min_pct"] < 0


def test_sink_ratio_from_net_discharge():
    charge = ideal(0.178e-6)
    ratio = 5.0 + 0.01 * CODES
    net = charge - ratio * charge
    found = dac.sink_ratios(CODES, charge, net)
    assert np.allclose(found, ratio)
    assert found.min() == pytest.approx(5.0) and found.max() == pytest.approx(5.31)


def test_sign_of_the_net_current_matters():
    charge = ideal()
    with pytest.raises(ValueError):
        dac.sink_ratios(CODES, charge, 4 * charge)


@pytest.mark.parametrize("codes, current", [
    (CODES[:31], ideal()[:31]),
    (CODES[::-1], ideal()),
    (CODES, np.where(CODES == 5, np.nan, ideal())),
    (CODES, -ideal()),
])
def test_garbled_tables_fail(codes, current):
    with pytest.raises(ValueError):
        dac.trim_figures(codes, current)


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        dac.main()


def test_main_reads_the_deck_output(tmp_path, monkeypatch, capsys):
    charge = ideal(0.178e-6)
    rows = "\n".join(f"{code} {value:.8e}" for code, value in zip(CODES, charge))
    (tmp_path / "dac_charge.txt").write_text("v-sweep charge\n" + rows + "\n")
    rows = "\n".join(f"{code} {value:.8e}" for code, value in zip(CODES, -4 * charge))
    (tmp_path / "dac_discharge.txt").write_text("v-sweep net\n" + rows + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    dac.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["step_max_pct"]) == pytest.approx(1.900, abs=0.001)
    assert float(printed["sink_ratio_min"]) == pytest.approx(5.0, rel=1e-6)
    assert waveform.load(str(tmp_path / "dac_charge.txt"))["charge"].size == 32
