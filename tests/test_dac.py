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


SUPPLY = np.linspace(1.62, 1.98, 9)


def test_supply_drift_of_charge_and_sink():
    charge = 9.5e-6 * (1 + 0.01 * (SUPPLY - 1.62) / 0.36)
    ratio = 5.0 * (1 - 0.004 * (SUPPLY - 1.62) / 0.36)
    charge_pct, sink_pct = dac.supply_sweep(SUPPLY, charge, charge - ratio * charge)
    assert charge_pct == pytest.approx(1.0, rel=1e-9)
    assert sink_pct == pytest.approx(-0.4, rel=1e-9)


def test_supply_drift_keeps_its_sign():
    falling = 9.5e-6 * (1 - 0.02 * (SUPPLY - 1.62) / 0.36)
    charge_pct, _ = dac.supply_sweep(SUPPLY, falling, -4 * falling)
    assert charge_pct == pytest.approx(-2.0, rel=1e-9)


@pytest.mark.parametrize("supply, charge", [
    (SUPPLY[:-1], np.full(8, 9.5e-6)),
    (SUPPLY[::-1], np.full(9, 9.5e-6)),
    (np.linspace(1.62, 1.8, 9), np.full(9, 9.5e-6)),
    (SUPPLY, np.where(SUPPLY > 1.9, np.nan, 9.5e-6)),
    (SUPPLY, np.full(9, -9.5e-6)),
])
def test_garbled_supply_sweeps_fail(supply, charge):
    with pytest.raises(ValueError):
        dac.supply_sweep(supply, charge, -4 * np.abs(charge))


def test_supply_sweep_needs_a_sink_above_the_charge():
    charge = np.full(9, 9.5e-6)
    with pytest.raises(ValueError):
        dac.supply_sweep(SUPPLY, charge, 0.5 * charge)


def test_offset_is_read_at_code_16_in_mv():
    offset = np.where(CODES == 16, 0.8e-3, -5e-3)
    assert dac.offset_mv(CODES, offset) == pytest.approx(0.8, rel=1e-9)
    with pytest.raises(ValueError):
        dac.offset_mv(CODES[:31], offset[:31])
    with pytest.raises(ValueError):
        dac.offset_mv(CODES, np.where(CODES == 16, np.nan, offset))


def write_deck_output(folder, charge, offset, supply_charge, supply_net):
    rows = "\n".join(f"{code} {value:.8e} {shift:.8e}" for code, value, shift in zip(CODES, charge, offset))
    (folder / "dac_charge.txt").write_text("v-sweep charge offset\n" + rows + "\n")
    rows = "\n".join(f"{code} {value:.8e}" for code, value in zip(CODES, -4 * charge))
    (folder / "dac_discharge.txt").write_text("v-sweep net\n" + rows + "\n")
    rows = "\n".join(f"{vdd:.4f} {value:.8e}" for vdd, value in zip(SUPPLY, supply_charge))
    (folder / "dac_supply_charge.txt").write_text("v-sweep charge\n" + rows + "\n")
    rows = "\n".join(f"{vdd:.4f} {value:.8e}" for vdd, value in zip(SUPPLY, supply_net))
    (folder / "dac_supply_discharge.txt").write_text("v-sweep net\n" + rows + "\n")


def test_main_reads_the_deck_output(tmp_path, monkeypatch, capsys):
    charge = ideal(0.178e-6)
    supply_charge = charge[16] * (1 + 0.003 * (SUPPLY - 1.62) / 0.36)
    write_deck_output(tmp_path, charge, np.full(32, -0.5e-3), supply_charge, -4 * supply_charge)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    dac.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["step_max_pct"]) == pytest.approx(1.900, abs=0.001)
    assert float(printed["sink_ratio_min"]) == pytest.approx(5.0, rel=1e-6)
    assert float(printed["sink_ratio_code16"]) == pytest.approx(5.0, rel=1e-6)
    assert float(printed["opamp_offset_mv"]) == pytest.approx(-0.5, rel=1e-6)
    assert float(printed["charge_supply_pct"]) == pytest.approx(0.3, rel=1e-4)
    assert float(printed["sink_supply_pct"]) == pytest.approx(0.0, abs=1e-6)
    assert waveform.load(str(tmp_path / "dac_charge.txt"))["charge"].size == 32


def test_main_fails_without_the_supply_sweep(tmp_path, monkeypatch):
    charge = ideal(0.178e-6)
    write_deck_output(tmp_path, charge, np.zeros(32), np.full(9, charge[16]), np.full(9, -4 * charge[16]))
    (tmp_path / "dac_supply_discharge.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        dac.main()
