import pytest

from dighop import trim


def test_dac_range_and_step():
    assert trim.units(16) == pytest.approx(52.63)
    assert trim.units(0) / trim.units(16) == pytest.approx(0.696, abs=0.001)
    assert trim.units(31) / trim.units(16) == pytest.approx(1.285, abs=0.001)
    assert (trim.units(17) - trim.units(16)) / trim.units(16) == pytest.approx(0.019, abs=1e-4)


def test_on_target_keeps_the_default_code():
    assert trim.code_for(2.5, target_mhz=2.5) == (16, False)


def test_slow_part_gets_more_current():
    # 20% too slow in its scaled part: 52.63 * 1.2 = 63.16 units, code 26.53
    slow = 1e3 / ((400 - 20) * 1.2 + 20)
    assert trim.code_for(slow, target_mhz=2.5) == (27, False)


def test_fast_part_gets_less_current():
    # scaled part 10% short: 52.63 * 0.9 = 47.37 units, code 10.74
    fast = 1e3 / ((400 - 20) * 0.9 + 20)
    assert trim.code_for(fast, target_mhz=2.5) == (11, False)


def test_typical_part_lands_between_14_and_15():
    # a part that needs 0.965 I(16): 50.79 units, code 14.16
    typical = 1e3 / ((400 - 20) * 0.965 + 20)
    assert trim.code_for(typical, target_mhz=2.5) == (14, False)


def test_measured_code_other_than_default():
    # measured at code 0 (36.63 units), 10% slow in its scaled part: 40.29 units, code 3.66
    slow = 1e3 / ((400 - 20) * 1.1 + 20)
    assert trim.code_for(slow, measured_code=0, target_mhz=2.5) == (4, False)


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


def test_default_aim_uses_the_drift():
    assert trim.aim_mhz() == pytest.approx(
        trim.TARGET_MHZ / (1 + (trim.DRIFT_COLD_PCT + trim.DRIFT_HOT_PCT) / 200))


def test_garbled_input_fails():
    for bad in (0.0, -2.5, float("nan"), float("inf")):
        with pytest.raises(ValueError):
            trim.code_for(bad, target_mhz=2.5)
    for code in (32, -1, 16.0, "16"):
        with pytest.raises(ValueError):
            trim.code_for(2.5, measured_code=code, target_mhz=2.5)
    with pytest.raises(ValueError):
        trim.code_for(2.5, target_mhz=60.0)
