import pytest

from dighop import trim


def test_on_target_keeps_the_default_code():
    assert trim.code_for(2.5, target_mhz=2.5) == (16, False)


def test_slow_part_gets_more_current():
    # 20% too slow in its scaled part: needs 54 * 1.2 = 64.8 units, code 27
    slow = 1e3 / ((400 - 20) * 1.2 + 20)
    assert trim.code_for(slow, target_mhz=2.5) == (27, False)


def test_fast_part_gets_less_current():
    # scaled part 10% short: 54 * 0.9 = 48.6 units, code 11
    fast = 1e3 / ((400 - 20) * 0.9 + 20)
    assert trim.code_for(fast, target_mhz=2.5) == (11, False)


def test_out_of_range_is_clipped_and_said():
    assert trim.code_for(1.25, target_mhz=2.5) == (31, True)
    assert trim.code_for(5.0, target_mhz=2.5) == (0, True)


def test_delay_is_not_scaled():
    with_delay = trim.code_for(2.2, target_mhz=2.5, delay_ns=20)
    without = trim.code_for(2.2, target_mhz=2.5, delay_ns=0)
    assert with_delay == (24, False)
    assert without == (23, False)


def test_aim_centres_the_drift():
    assert trim.aim_mhz(2.5, +2.0, -4.0) == pytest.approx(2.5 / 0.99)
    assert trim.aim_mhz(2.5, -4.0, +2.0) == pytest.approx(2.5 / 0.99)
    assert trim.aim_mhz(2.5, 0.0, 0.0) == 2.5


def test_garbled_input_fails():
    for bad in (0.0, -2.5, float("nan"), float("inf")):
        with pytest.raises(ValueError):
            trim.code_for(bad, target_mhz=2.5)
    with pytest.raises(ValueError):
        trim.code_for(2.5, measured_code=32, target_mhz=2.5)
    with pytest.raises(ValueError):
        trim.code_for(2.5, target_mhz=60.0)
