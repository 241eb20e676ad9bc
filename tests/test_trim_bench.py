import os

import numpy as np
import pytest

from dighop.benches import trim as bench

ROOT = os.path.join(os.path.dirname(__file__), "..")
HEADER = "* tt temp=85\n.option seed=1\n.temp 85\n.param vdd=1.8\n"


def test_deck_sets_temperature_and_code():
    text = bench.deck(HEADER, "/x/cells.spice", 21, 27, os.path.abspath(ROOT))
    assert ".temp 27\n" in text and ".temp 85" not in text
    assert ".param trim_code=21\n" in text
    assert ".param code=3\n" in text
    assert "$ROOT" not in text
    assert text.index(".include /x/cells.spice") < text.index("dighop_core.spice")
    # four whole periods end at the fifth rising edge of CLK
    assert "\nAseen [edge5] [seen]" in text and "stop when v(seen) > 0.5" in text


def test_deck_without_one_temp_line_fails():
    with pytest.raises(ValueError):
        bench.deck("* title\n.param vdd=1.8\n", "/x", 16, 27, os.path.abspath(ROOT))
    with pytest.raises(ValueError):
        bench.deck(HEADER + ".temp 27\n", "/x", 16, 27, os.path.abspath(ROOT))


def held_run(path, period, stop, code=16, vdd=1.8, step=1e-9, trim_code=16):
    """A held.txt with CLK of a given period and the unit and trim lines of code 3."""
    time = np.arange(0, stop, step)
    columns = {"time": time, "v(clk)": np.where(np.mod(time, period) < 0.8 * period, vdd, 0.0)}
    for k in range(7):
        columns[f"v(t{k})"] = np.full_like(time, vdd if k < 4 else 0.0)
    for k in range(5):
        columns[f"v(trim{k})"] = np.full_like(time, vdd * ((trim_code >> k) & 1))
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in np.array(list(columns.values())).T:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def test_fixed_frequency_of_a_known_clock(tmp_path):
    path = held_run(tmp_path / "a.txt", 400e-9, 2.5e-6)
    assert bench.fixed_mhz(path, 1.8, 16) == pytest.approx(2.5, rel=1e-3)
    path = held_run(tmp_path / "b.txt", 500e-9, 3.1e-6)
    assert bench.fixed_mhz(path, 1.8, 16) == pytest.approx(2.0, rel=1e-3)


def test_a_wrong_trim_code_or_too_few_periods_fail(tmp_path):
    path = held_run(tmp_path / "a.txt", 400e-9, 2.5e-6, trim_code=21)
    with pytest.raises(ValueError, match="trim code"):
        bench.fixed_mhz(path, 1.8, 16)
    path = held_run(tmp_path / "b.txt", 400e-9, 1.5e-6)
    with pytest.raises(ValueError, match="needed"):
        bench.fixed_mhz(path, 1.8, 16)


def test_held_deck_counts_one_edge_more_than_periods():
    from dighop.benches import held
    root = os.path.abspath(ROOT)
    assert "\nAseen [edge5] [seen]" in held.deck(HEADER, "/x", root, 3)
    assert "\nAseen [edge2] [seen]" in held.deck(HEADER, "/x", root, 3, periods=1)
    for periods in (0, held.COUNTER_STAGES):
        with pytest.raises(ValueError):
            held.deck(HEADER, "/x", root, 3, periods=periods)


def test_a_sample_is_told_by_its_seed():
    assert bench.mismatch_sample({"SIGNOFF_SEED": "3"})
    assert not bench.mismatch_sample({"SIGNOFF_SEED": ""})
    assert not bench.mismatch_sample({})
