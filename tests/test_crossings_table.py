import os
import sys

import pytest

from dighop import trim

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import crossings_table  # noqa: E402


@pytest.mark.parametrize("measured", [1.98, 2.2, 2.555, 3.01, 3.38])
def test_exact_code_rounds_to_the_procedures_code(measured):
    exact = crossings_table.exact_code(measured)
    code, clipped = trim.code_for(measured)
    assert code == min(max(int(exact + 0.5), 0), 31)
    assert clipped == (not 0 <= int(exact + 0.5) <= 31)


def test_exact_code_at_the_aim_is_the_default():
    assert crossings_table.exact_code(trim.aim_mhz()) == pytest.approx(trim.DEFAULT_CODE)


def test_verdicts():
    assert crossings_table.verdict({"max": 300}, 237.8) == "met"
    assert crossings_table.verdict({"max": 150, "stretch": True}, 237.8) == "missed (stretch)"
    assert crossings_table.verdict({"min": 45}, 40) == "**missed**"
