import numpy as np
import pytest

from dighop import clock, measure


def ideal_periods(scale=1.0, delay=0.0):
    return np.array([scale / clock.frequency_mhz(c) * 1e-6 + delay for c in range(8)])


def test_ideal_steps_are_one():
    assert np.allclose(measure.step_ratios(ideal_periods()), 1.0)
    assert np.allclose(measure.step_ratios(ideal_periods(scale=1.3)), 1.0)


def test_a_doubled_unit_reads_two_and_its_neighbour_stays():
    periods = ideal_periods()
    extra = periods[2] - periods[3]
    periods[:3] += extra
    ratios = measure.step_ratios(periods)
    assert ratios[2] == pytest.approx(2.0, rel=1e-3)
    assert ratios[1] == pytest.approx(1.0, rel=1e-3)


def test_a_swapped_pair_goes_negative():
    periods = ideal_periods()
    periods[[4, 5]] = periods[[5, 4]]
    ratios = measure.step_ratios(periods)
    assert ratios[4] < 0
    assert ratios.max() > 1.5


def test_step_ratios_reject_garbage():
    with pytest.raises(ValueError):
        measure.step_ratios([1.0] * 7)
    with pytest.raises(ValueError):
        measure.step_ratios([1.0] * 7 + [float("nan")])
    with pytest.raises(ValueError):
        measure.step_ratios([1.0] * 7 + [-1.0])


def test_hop_ratio_picks_the_shortest_in_either_order():
    reference = [333e-9, 334e-9]
    assert measure.hop_ratio([400e-9, 330e-9], reference) == pytest.approx(330 / 333.5)
    assert measure.hop_ratio([330e-9, 400e-9], reference) == pytest.approx(330 / 333.5)
    with pytest.raises(ValueError):
        measure.hop_ratio([], reference)


def test_codes_visited():
    assert measure.codes_visited([0, 1, 2, 3, 4, 5, 6, 7, 7]) == 8
    assert measure.codes_visited([3, 3]) == 1
    with pytest.raises(ValueError):
        measure.codes_visited([3, None])


def test_mean_over_a_square_current():
    time = np.linspace(0, 4e-6, 40001)
    current = np.where(np.mod(time, 1e-6) < 0.25e-6, 100e-6, 20e-6)
    assert measure.mean_over(time, current, 0, 4e-6) == pytest.approx(40e-6, rel=1e-3)
    assert measure.mean_over(time, current, 0.1e-6, 0.2e-6) == pytest.approx(100e-6)
    with pytest.raises(ValueError):
        measure.mean_over(time, current, 0, 5e-6)
    with pytest.raises(ValueError):
        measure.mean_over(time, current, 2e-6, 1e-6)


def test_settle_time_of_a_clock_that_drifts_in():
    lengths = [500e-9, 450e-9, 420e-9] + [400e-9] * 5 + [333e-9, 400e-9] * 6
    codes = [3] * 8 + [7, 3] * 6
    starts = np.concatenate([[0], np.cumsum(lengths)[:-1]])
    settle = measure.settle_time(starts, lengths, codes)
    assert settle == pytest.approx(starts[8])
    hop_first = [7, 3] + [3] * 6 + [7, 3] * 6
    assert measure.settle_time(starts, lengths, hop_first) == pytest.approx(starts[3])


def test_settle_time_without_hops_or_settling():
    lengths = [400e-9] * 10
    starts = np.arange(10) * 400e-9
    assert measure.settle_time(starts, lengths, [3] * 10) is None
    drifting = list(np.linspace(400e-9, 480e-9, 10))
    assert measure.settle_time(starts, drifting, [3, 7] * 5) is None
    with pytest.raises(ValueError):
        measure.settle_time(starts[:2], lengths[:2], [3, 3])


def trapezoid(rise, fall, high, period, cycles=4, vdd=1.8, step=0.01e-9):
    """Clock with linear edges: rising over `rise`, high for `high` at mid-swing, falling over `fall`."""
    time = np.arange(0, cycles * period, step)
    phase = np.mod(time, period)
    up = np.clip(phase / rise, 0, 1)
    down = np.clip((phase - rise / 2 - high + fall / 2) / fall, 0, 1)
    return time, vdd * (up - down)


def test_transition_times_tell_rise_from_fall():
    time, value = trapezoid(1e-9, 2e-9, 100e-9, 300e-9)
    rises = measure.transition_times(time, value, 1.8, +1)
    falls = measure.transition_times(time, value, 1.8, -1)
    assert rises == pytest.approx(0.8e-9, abs=0.02e-9)
    assert falls == pytest.approx(1.6e-9, abs=0.02e-9)
    time, value = trapezoid(2e-9, 1e-9, 100e-9, 300e-9)
    assert measure.transition_times(time, value, 1.8, +1) == pytest.approx(1.6e-9, abs=0.02e-9)


def test_duty_cycle_of_a_known_clock():
    time, value = trapezoid(1e-9, 1e-9, 100e-9, 300e-9)
    assert measure.duty_cycles(time, value, 1.8) == pytest.approx(1 / 3, abs=1e-3)
    time, value = trapezoid(1e-9, 1e-9, 200e-9, 300e-9)
    assert measure.duty_cycles(time, value, 1.8) == pytest.approx(2 / 3, abs=1e-3)


def test_edges_of_a_flat_line_fail():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(ValueError):
        measure.transition_times(time, np.zeros(101), 1.8, +1)
    with pytest.raises(ValueError):
        measure.duty_cycles(time, np.zeros(101), 1.8)
