import math
import os
import re

import numpy as np
import pytest

from dighop.benches import vtoi_loop

ROOT = os.path.join(os.path.dirname(__file__), "..")
FREQUENCY = np.logspace(1, 10, 2000)


def three_poles(gain, pole):
    s = 2j * np.pi * FREQUENCY
    return gain / (1 + s / (2 * np.pi * pole)) ** 3


def test_three_equal_poles_give_known_margins():
    # phase -180 where each pole gives 60 degrees, |T| = gain / 8 there
    gain = 2.5
    crossing = math.sqrt(gain ** (2 / 3) - 1)
    expected_phase_margin = 180 - 3 * math.degrees(math.atan(crossing))
    expected_gain_margin = 20 * math.log10(8 / gain)
    phase_margin, gain_margin = vtoi_loop.margins(FREQUENCY, three_poles(gain, 1e5))
    assert phase_margin == pytest.approx(expected_phase_margin, abs=0.2)
    assert gain_margin == pytest.approx(expected_gain_margin, abs=0.05)


def test_double_gain_lowers_both_margins_by_the_known_amount():
    phase_low, gain_low = vtoi_loop.margins(FREQUENCY, three_poles(2.5, 1e5))
    phase_high, gain_high = vtoi_loop.margins(FREQUENCY, three_poles(5.0, 1e5))
    assert gain_low - gain_high == pytest.approx(20 * math.log10(2), abs=0.05)
    assert phase_high < phase_low - 15


def test_positive_feedback_is_refused():
    with pytest.raises(ValueError, match="positive"):
        vtoi_loop.margins(FREQUENCY, -three_poles(100, 1e5))


def notched(first_margin, second_margin):
    """|T| falls through 1 at 10^4.2 Hz, rises at 10^5.5 and falls again at 10^6.33 Hz,
    with the phase held flat around each crossing."""
    log_f = np.log10(FREQUENCY)
    magnitude = np.interp(log_f, [1, 5, 6, 7, 10], [40, -10, 10, -20, -60])
    phase = np.interp(log_f, [1, 4.0, 4.4, 4.8, 5.3, 5.7, 6.0, 6.2, 6.5, 8, 10],
                      [0, first_margin - 180, first_margin - 180, -90, -90, -90, -90,
                       second_margin - 180, second_margin - 180, -200, -270])
    return 10 ** (magnitude / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first, second", [(70, 50), (50, 70)])
def test_worst_of_several_crossings_is_taken(first, second):
    phase_margin, _ = vtoi_loop.margins(FREQUENCY, notched(first, second))
    assert phase_margin == pytest.approx(50, abs=0.01)


def test_table_without_a_unity_crossing_fails():
    with pytest.raises(ValueError, match="never falls"):
        vtoi_loop.margins(FREQUENCY, np.full(FREQUENCY.size, 100.0 + 0j))


def test_table_without_a_phase_crossing_fails():
    s = 2j * np.pi * FREQUENCY
    with pytest.raises(ValueError, match="-180"):
        vtoi_loop.margins(FREQUENCY, 1000 / (1 + s / 1e3))


def test_garbled_table_fails():
    loop = three_poles(2.5, 1e5)
    with pytest.raises(ValueError):
        vtoi_loop.margins(FREQUENCY[:-1], loop)
    with pytest.raises(ValueError):
        vtoi_loop.margins(FREQUENCY[::-1], loop)
    loop[7] = np.nan
    with pytest.raises(ValueError):
        vtoi_loop.margins(FREQUENCY, loop)


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        vtoi_loop.main()


def devices(text, name):
    body = re.search(rf"(?ms)^\.subckt {name} .*?$(.*?)^\.ends", text).group(1)
    lines = set()
    for line in body.split("\n"):
        line = line.split(";")[0].strip()
        if line and not line.startswith("*") and not line.startswith("Cw_"):
            lines.add(line)
    return lines


def test_open_loop_copy_matches_vtoi():
    with open(os.path.join(ROOT, "spice", "vtoi.spice")) as handle:
        text = handle.read()
    whole = devices(text, "vtoi")
    copy = {re.sub(r" PG[OI] ", " PG ", line) for line in devices(text, "vtoi_open")}
    assert copy <= whole
    ladder = whole - copy
    assert ladder and all(re.match(r"X(R[TMBH]|MLS|MHS|C[HL])", line) for line in ladder)
