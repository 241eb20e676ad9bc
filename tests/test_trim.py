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


# two-step procedure

def part(scale, bend=0.0, delay_ns=20.0):
    """A part whose current follows the formula's units bent by `bend` per code from 16.

    scale is its scaled period at code 16 against the aim's; returns measure(code) and the
    code whose true frequency lands closest to the aim.
    """
    wanted = 1e3 / trim.aim_mhz() - trim.DELAY_NS
    calls = []

    def current(code):
        return trim.units(code) * (1 + bend * (code - 16))

    def measure(code):
        calls.append(code)
        return 1e3 / (wanted * scale * current(16) / current(code) + delay_ns)

    best = min(range(32), key=lambda code: abs(1e3 / (wanted * scale * current(16) / current(code)
                                                       + delay_ns) - trim.aim_mhz()))
    return measure, best, calls


def test_on_the_formula_both_steps_agree():
    measure, best, calls = part(1.2)
    result = trim.two_step(measure)
    assert result.code == best == trim.code_for(measure(16))[0]
    assert calls[:2] == [16, best] and not result.clipped
    assert set(result.measured) == {16, best}


def test_a_dac_that_bends_up_keeps_the_lower_neighbour():
    # the current rises faster than the formula, so the one-shot code is one too high
    measure, best, _ = part(1.22, bend=+0.0012)
    assert trim.code_for(measure(16))[0] == best + 1
    assert trim.two_step(measure).code == best


def test_a_dac_that_bends_down_keeps_the_higher_neighbour():
    measure, best, _ = part(1.22, bend=-0.0012)
    assert trim.code_for(measure(16))[0] == best - 1
    assert trim.two_step(measure).code == best


def test_over_many_parts_the_kept_code_lands_within_a_tenth_of_a_step_of_the_best():
    aim = trim.aim_mhz()
    for scale in [0.72 + 0.01 * k for k in range(56)]:
        for bend in (-0.0012, -0.0006, 0.0, 0.0006, 0.0012):
            measure, best, _ = part(scale, bend)
            kept = trim.two_step(measure).code
            error = abs(measure(kept) - aim) / aim
            assert error <= abs(measure(best) - aim) / aim + 0.0019, (scale, bend)


def test_delays_longer_than_the_formula_are_caught_too():
    # at 30 ns of delay against the formula's 20 ns the scaled part is misjudged
    measure, best, _ = part(0.75, delay_ns=32.0)
    assert trim.code_for(measure(16))[0] != best
    assert trim.two_step(measure).code == best


def test_on_target_measures_once():
    measure, best, calls = part(1.0)
    result = trim.two_step(measure)
    assert result.code == 16 == best and calls == [16]


def test_the_ends_never_step_outside_the_range():
    for scale, end in ((1.6, 31), (0.55, 0)):
        measure, best, calls = part(scale)
        result = trim.two_step(measure)
        assert result.code == end == best and result.clipped
        assert all(0 <= code < 32 for code in calls)
    # near an end but reachable: not clipped
    for scale, end in ((1.282, 31), (0.699, 0)):
        measure, best, _ = part(scale)
        result = trim.two_step(measure)
        assert result.code == best == end and not result.clipped


def test_a_bad_measurement_fails():
    for bad in (float("nan"), 0.0, -1.0):
        with pytest.raises(ValueError):
            trim.two_step(lambda code: bad)
    measure, _, _ = part(1.2)
    with pytest.raises(ValueError):
        trim.two_step(lambda code: measure(code) if code == 16 else float("nan"))


def test_prediction_follows_the_weights():
    # a measured code predicts its neighbour by the ratio of units in the scaled part
    here = 1e3 / (380 + 20)
    up = trim.predicted_mhz(here, 16, 17)
    assert 1e3 / up - 20 == pytest.approx(380 * trim.units(16) / trim.units(17))
    assert trim.predicted_mhz(here, 16, 15) < here < up
