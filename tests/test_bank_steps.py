import os
import subprocess
import sys

import numpy as np
import pytest

from dighop.benches import bank_steps as bench

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))

# capacitance table: code 7 is 3.58 pF, code 3 is 4.34 pF, code 0 is 5.15 pF
TABLE_PF = [5.15, 4.85, 4.58, 4.34, 4.13, 3.93, 3.75, 3.58]


def ideal(reference=4.34e-12):
    return bench.nominal(reference)


def from_steps(steps, reference=4.34e-12):
    """Capacitances with given steps, code 3 held at the reference."""
    values = np.empty(8)
    values[3] = reference
    for code in (2, 1, 0):
        values[code] = values[code + 1] + steps[code]
    for code in range(4, 8):
        values[code] = values[code - 1] - steps[code - 1]
    return values


def write_run(path, values, frequency=(0.5e6, 1e6, 1.5e6)):
    frequency = np.asarray(frequency)
    columns = ["frequency"] + [f"admittance_code{code}" for code in range(len(values))]
    rows = [" " + " ".join(columns)]
    for f in frequency:
        rows.append(" " + " ".join(f"{value:.10e}" for value in [f] + [2 * np.pi * f * c for c in values]))
    path.write_text("\n".join(rows) + "\n")


def test_nominal_follows_the_capacitance_table():
    # 10 uA over 0.70 V (1 + 1/4) for the 380 ns ramp of code 3
    expected = bench.nominal(10e-6 / 0.875 * 380e-9) * 1e12
    assert expected == pytest.approx(TABLE_PF, abs=0.005)
    assert bench.frequency_hz(0) == 2.125e6 and bench.frequency_hz(7) == 3.0e6


def test_the_fixed_delays_are_allowed_for():
    # steps in proportion to 1/f alone read about 5% off for a perfect bank
    periods = np.array([1 / bench.frequency_hz(code) for code in range(8)])
    plain = 4.34e-12 * periods / periods[3]
    _, error = bench.worst_step(bench.step_errors(plain))
    assert 4.5 < error < 6.5
    assert bench.worst_step(bench.step_errors(ideal()))[1] == pytest.approx(0, abs=1e-9)


def test_one_step_off_in_both_orders():
    values = ideal()
    steps = values[:-1] - values[1:]
    # one step 30% long and another 15% short, then the other way round
    for long_step, short_step in ((1, 5), (5, 1)):
        scaled = steps.copy()
        scaled[long_step] *= 1.3
        scaled[short_step] *= 0.85
        errors = bench.step_errors(from_steps(scaled))
        assert bench.worst_step(errors) == (long_step, pytest.approx(30, abs=1e-6))
        assert errors[short_step] == pytest.approx(-0.15, abs=1e-9)


def test_a_short_step_can_be_the_worst():
    steps = np.diff(ideal()[::-1])[::-1]
    for code in (0, 6):
        scaled = steps.copy()
        scaled[code] *= 0.5
        scaled[3] *= 1.2
        assert bench.worst_step(bench.step_errors(from_steps(scaled))) == (code, pytest.approx(50, abs=1e-6))


def test_doubled_steps_read_as_a_whole_nominal_off():
    values = ideal()
    doubled = values[3] + 2 * (values - values[3])
    # the reference code keeps its capacitance, so every step is twice its nominal
    assert bench.step_errors(doubled) == pytest.approx(np.ones(7), abs=1e-9)


def test_codes_in_reverse_order_fail_the_row():
    code, error = bench.worst_step(bench.step_errors(ideal()[::-1]))
    assert error > 190


def test_capacitances_from_admittance(tmp_path):
    path = tmp_path / "bank_steps.txt"
    write_run(path, np.array(TABLE_PF) * 1e-12)
    assert bench.capacitances(path) * 1e12 == pytest.approx(TABLE_PF, rel=1e-9)


def test_admittance_that_is_not_a_capacitance_fails(tmp_path):
    path = tmp_path / "bank_steps.txt"
    values = np.array(TABLE_PF) * 1e-12
    frequency = np.array([0.5e6, 1e6, 1.5e6])
    write_run(path, values)
    text = path.read_text().splitlines()
    # a resistive switch: the same admittance at every frequency on code 2
    flat = [text[0]] + [" ".join(line.split()[:3] + [f"{2 * np.pi * 1e6 * values[2]:.10e}"]
                                 + line.split()[4:]) for line in text[1:]]
    path.write_text("\n".join(flat) + "\n")
    with pytest.raises(ValueError, match="code 2"):
        bench.capacitances(path)
    write_run(path, -values, frequency)
    with pytest.raises(ValueError):
        bench.capacitances(path)


def test_missing_or_garbled_runs_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        bench.capacitances(tmp_path / "absent.txt")
    path = tmp_path / "bank_steps.txt"
    write_run(path, np.array(TABLE_PF[:7]) * 1e-12)
    with pytest.raises(ValueError, match="admittance_code7"):
        bench.capacitances(path)
    path.write_text(" frequency admittance_code0\n 1e6 lots\n")
    with pytest.raises(ValueError):
        bench.capacitances(path)


def test_wrong_count_or_values_fail():
    with pytest.raises(ValueError):
        bench.step_errors(ideal()[:7])
    broken = ideal()
    broken[4] = np.nan
    with pytest.raises(ValueError):
        bench.step_errors(broken)
    broken[4] = -1e-12
    with pytest.raises(ValueError):
        bench.step_errors(broken)
    with pytest.raises(ValueError):
        bench.worst_step(np.zeros(6))


def test_post_script_exits_non_zero_without_a_run(tmp_path):
    result = subprocess.run([sys.executable, "-m", "dighop.benches.bank_steps"],
                            env={"SIGNOFF_DIR": str(tmp_path), "PYTHONPATH": ROOT},
                            cwd=str(tmp_path), capture_output=True, text=True, check=False)
    assert result.returncode != 0
    assert "step_error_pct" not in result.stdout
