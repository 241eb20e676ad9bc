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
    assert "$ROOT" not in text
    assert text.index(".include /x/cells.spice") < text.index("dighop_core.spice")


def test_deck_without_one_temp_line_fails():
    with pytest.raises(ValueError):
        bench.deck("* title\n.param vdd=1.8\n", "/x", 16, 27, os.path.abspath(ROOT))
    with pytest.raises(ValueError):
        bench.deck(HEADER + ".temp 27\n", "/x", 16, 27, os.path.abspath(ROOT))


def trim_pins(code, vdd=1.8):
    return {f"v(trim{k})": np.full(3, vdd * ((code >> k) & 1)) for k in range(5)}


def test_check_code_reads_the_pins_in_order():
    bench.check_code(trim_pins(21), 21, 1.8)
    bench.check_code(trim_pins(16), 16, 1.8)
    with pytest.raises(ValueError):
        bench.check_code(trim_pins(21), 20, 1.8)
    with pytest.raises(ValueError):
        bench.check_code(trim_pins(1), 16, 1.8)


def clock_wave(period, stop, vdd=1.8, step=1e-9):
    time = np.arange(0, stop, step)
    value = np.where(np.mod(time, period) < 0.8 * period, vdd, 0.0)
    return {"time": time, "v(clk)": value}


def test_fixed_frequency_of_a_known_clock():
    assert bench.fixed_mhz(clock_wave(400e-9, 8.5e-6), 1.8) == pytest.approx(2.5, rel=1e-3)
    assert bench.fixed_mhz(clock_wave(500e-9, 8.5e-6), 1.8) == pytest.approx(2.0, rel=1e-3)


def test_too_few_settled_periods_fail():
    with pytest.raises(ValueError):
        bench.fixed_mhz(clock_wave(400e-9, 5e-6), 1.8)
