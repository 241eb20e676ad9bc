import numpy as np
import pytest

from dighop import clock


def test_thermometer_and_decode_round_trip():
    assert clock.thermometer(7) == [0] * 7
    assert clock.thermometer(0) == [1] * 7
    assert clock.thermometer(3) == [1, 1, 1, 1, 0, 0, 0]
    for code in range(8):
        assert clock.decode(clock.thermometer(code)) == code


def test_decode_rejects_a_broken_thermometer():
    assert clock.decode([0, 1, 0, 0, 0, 0, 0]) is None
    with pytest.raises(ValueError):
        clock.decode([1, 1])
    with pytest.raises(ValueError):
        clock.frequency_mhz(8)


def test_frequencies():
    assert clock.frequency_mhz(0) == pytest.approx(2.125)
    assert clock.frequency_mhz(3) == pytest.approx(2.5)
    assert clock.frequency_mhz(7) == pytest.approx(3.0)


def synthetic_run(codes, vdd=1.8, step=1e-9):
    """CLK rising at the start of each period, T lines set from the period's code."""
    starts = np.concatenate([[1e-6], 1e-6 + np.cumsum([1 / clock.frequency_mhz(c) * 1e-6 for c in codes])])
    time = np.arange(0, starts[-1] + 0.2e-6, step)
    clk = np.zeros_like(time)
    units = np.zeros((7, time.size))
    for k, code in enumerate(codes):
        inside = (time >= starts[k]) & (time < starts[k + 1])
        clk[inside & (time < starts[k] + 0.7 * (starts[k + 1] - starts[k]))] = vdd
        units[:, inside] = np.array(clock.thermometer(code))[:, None] * vdd
    clk[time >= starts[-1]] = vdd
    data = {"time": time, "v(clk)": clk}
    data.update({f"v(t{k})": units[k] for k in range(7)})
    return data, starts


def test_periods_and_codes_of_a_known_run():
    codes = [3, 3, 5, 0, 7, 1]
    data, starts = synthetic_run(codes)
    begin, lengths = clock.clock_periods(data, 1.8)
    assert np.allclose(begin, starts[:-1], atol=2e-9)
    assert np.allclose(lengths, np.diff(starts), rtol=5e-3)
    seen = clock.codes_at(data, begin + 5e-9, 1.8)
    assert seen == codes
    assert clock.judge(lengths, seen, codes)["bad"] == 0


def test_judge_counts_wrong_codes_lengths_and_missing():
    lengths = [400e-9, 400e-9, 400e-9, 333e-9, 333e-9, 333e-9]
    codes = [3, 3, 3, 7, 7, 7]
    assert clock.judge(lengths, codes, codes)["bad"] == 0
    assert clock.judge(lengths, codes, [3, 3, 3, 7, 7, 6])["bad"] == 1
    assert clock.judge(lengths, codes, codes + [3, 3])["bad"] == 2
    long_last = lengths[:-1] + [350e-9]
    assert clock.judge(long_last, codes, codes)["wrong_length"] == [5]
    long_first = [350e-9] + lengths[1:]
    assert clock.judge(long_first, [7] + codes[1:], [7] + codes[1:])["wrong_length"] == [0]


def test_judge_rejects_mismatched_input():
    with pytest.raises(ValueError):
        clock.judge([1.0, 2.0], [3], [3, 3])
    with pytest.raises(ValueError):
        clock.judge([], [], [])


def test_missing_unit_line_fails():
    data, starts = synthetic_run([3, 3])
    del data["v(t4)"]
    with pytest.raises(KeyError):
        clock.codes_at(data, starts[:1], 1.8)


def with_dis_and_fixed(data, level):
    data = dict(data)
    data["v(dis)"] = 1.8 - data["v(clk)"]
    data["v(fixed)"] = np.full_like(data["time"], 1.8 * level)
    return data


def test_follow_aligns_each_period_with_the_edge_before_it():
    codes = [3, 5, 0, 7, 1, 6]
    data, starts = synthetic_run(codes)
    data = with_dis_and_fixed(data, 0)

    # DIS first rises inside the first period, so that period is dropped and each later
    # period runs on the code registered at the DIS edge just before it.
    def reference(fixed):
        return codes[1:] + [None] * (len(fixed) - len(codes) + 1)

    run = clock.follow(data, 1.8, reference)
    assert run["measured"] == codes[1:]
    assert run["expected"] == codes[1:]
    assert run["held"] == [False] * 5
    assert np.allclose(run["starts"], starts[1:-1], atol=2e-9)


def test_follow_sees_a_late_code():
    codes = [3, 5, 0, 7, 1, 6]
    data, _ = synthetic_run(codes)
    data = with_dis_and_fixed(data, 1)
    late = [None] + codes[:-1]
    run = clock.follow(data, 1.8, lambda fixed: late[1:] + [None] * (len(fixed) - 5))
    assert run["held"] == [True] * 5
    assert clock.judge(run["lengths"], run["measured"], run["expected"])["bad"] == 5


def test_follow_without_dis_fails():
    data, _ = synthetic_run([3, 3])
    data["v(fixed)"] = np.zeros_like(data["time"])
    data["v(dis)"] = np.zeros_like(data["time"])
    with pytest.raises(ValueError):
        clock.follow(data, 1.8, lambda fixed: [])
