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


REFERENCES = {code: 1e-6 / clock.frequency_mhz(code) for code in range(8)}
# each code once or more, code 4 once
SEQUENCE = [3, 5, 0, 7, 1, 6, 2, 4, 5, 0, 7, 1, 6, 2]


def sequence(fixed):
    """Stand-in for the LFSR: the codes after the reset period, FIXED giving code 3."""
    return [3 if level else code for level, code in zip(fixed, SEQUENCE[1:] + [3] * len(fixed))]


def events_of(lengths, stops=None):
    """Edges of a run with the given period lengths; stops maps a period to its EN gap."""
    stops = stops or {}
    edges = {name: [] for name in ("clk_rise", "clk_fall", "dis_rise", "dis_fall", "en_rise")}
    en_high = []
    now = 1e-6
    for index, length in enumerate(lengths):
        edges["clk_rise"].append(now)
        edges["dis_rise"].append(now + 0.8 * length)
        edges["clk_fall"].append(now + 0.8 * length + 0.3e-9)
        edges["dis_fall"].append(now + length - 0.5e-9)
        en_high.append(index not in stops)
        now += length
        if index in stops:
            now += stops[index]
            edges["en_rise"].append(now - 2e-9)
    edges["clk_rise"].append(now)
    edges["dis_rise"].append(now + 300e-9)
    edges["clk_fall"].append(now + 300.3e-9)
    en_high.append(True)
    return {name: np.array(times) for name, times in edges.items()}, en_high


def judged(lengths, codes, stops=None):
    events, en_high = events_of(lengths, stops)
    measured = list(codes) + [codes[-1]]
    return clock.judge(events, en_high, [False] * len(en_high), measured, REFERENCES,
                       end=events["clk_rise"][-1] + 1e-9, sequence=sequence)


def test_judge_passes_a_clean_run():
    lengths = [REFERENCES[code] for code in SEQUENCE]
    result = judged(lengths, SEQUENCE)
    assert result["bad"] == 0, result["problems"]
    assert len(result["periods"]) == len(SEQUENCE)


def test_judge_catches_a_period_cut_10_percent_short():
    lengths = [REFERENCES[code] for code in SEQUENCE]
    lengths[SEQUENCE.index(4)] *= 0.9
    assert judged(lengths, SEQUENCE)["bad"] == 1


def test_judge_catches_a_doubled_period():
    lengths = [REFERENCES[code] for code in SEQUENCE]
    lengths[SEQUENCE.index(4)] *= 2
    assert judged(lengths, SEQUENCE)["bad"] == 1


def test_judge_catches_every_period_of_one_code_5_percent_short():
    # code 4 comes once, so a judge against the run's own mean of that code would pass it
    lengths = [REFERENCES[code] * (0.95 if code == 4 else 1.0) for code in SEQUENCE]
    assert judged(lengths, SEQUENCE)["bad"] == 1


def test_judge_catches_a_wrong_code_and_a_slightly_long_one():
    lengths = [REFERENCES[code] for code in SEQUENCE]
    codes = list(SEQUENCE)
    codes[3] = 6
    assert judged(lengths, codes)["bad"] == 1
    lengths[5] *= 1.025
    assert judged(lengths, SEQUENCE)["bad"] == 1


def test_judge_follows_a_stop_and_a_restart_from_the_reset_code():
    # a stop after period 5; the restart runs code 3 and the sequence again
    codes = SEQUENCE[:6] + SEQUENCE[:5]
    lengths = [REFERENCES[code] for code in codes]
    result = judged(lengths, codes, stops={5: 1e-6})
    assert result["bad"] == 0, result["problems"]
    assert len(result["periods"]) == len(codes) - 1


def test_judge_catches_a_restart_that_comes_late_or_a_wrong_code_after_it():
    codes = SEQUENCE[:6] + SEQUENCE[:5]
    lengths = [REFERENCES[code] for code in codes]
    events, en_high = events_of(lengths, stops={5: 1e-6})
    events["en_rise"] = events["en_rise"] - 100e-9
    result = clock.judge(events, en_high, [False] * len(en_high), codes + [codes[-1]], REFERENCES,
                         end=events["clk_rise"][-1] + 1e-9, sequence=sequence)
    assert result["bad"] == 1
    carried_on = SEQUENCE[:6] + SEQUENCE[6:11]
    assert judged([REFERENCES[code] for code in carried_on], carried_on, stops={5: 1e-6})["bad"] > 0


def test_judge_catches_a_clock_that_never_restarts_or_stops_by_itself():
    # stop after the last period and EN back 1 us later, but no CLK edge follows
    codes = SEQUENCE[:6]
    lengths = [REFERENCES[code] for code in codes]
    events, en_high = events_of(lengths)
    last = events["clk_rise"][-1]
    events["dis_fall"] = np.append(events["dis_fall"], last + 380e-9)
    en_high[-1] = False
    events["en_rise"] = np.array([last + 1.3e-6])
    result = clock.judge(events, en_high, [False] * len(en_high), codes + [codes[-1]], REFERENCES,
                         end=last + 3e-6, sequence=sequence)
    assert [reason for reason, _ in result["problems"]] == ["no restart after EN rose"]
    # the same discharge with EN high must end in a CLK edge
    en_high[-1] = True
    result = clock.judge(events, en_high, [False] * len(en_high), codes + [codes[-1]], REFERENCES,
                         end=last + 3e-6, sequence=sequence)
    assert [reason for reason, _ in result["problems"]] == ["no CLK edge after the last discharge"]
    # and a run that ends inside that discharge judges nothing more
    result = clock.judge(events, en_high, [False] * len(en_high), codes + [codes[-1]], REFERENCES,
                         end=last + 350e-9, sequence=sequence)
    assert result["bad"] == 0


def test_judge_catches_a_runt_and_an_unpaired_edge():
    lengths = [REFERENCES[code] for code in SEQUENCE]
    events, en_high = events_of(lengths)
    runt = dict(events)
    runt["clk_rise"] = np.sort(np.append(events["clk_rise"], events["clk_fall"][2] + 3e-9))
    runt["clk_fall"] = np.sort(np.append(events["clk_fall"], events["clk_fall"][2] + 6e-9))
    measured = list(SEQUENCE[:3]) + [SEQUENCE[2]] + list(SEQUENCE[3:]) + [3]
    result = clock.judge(runt, en_high, [False] * len(en_high), measured, REFERENCES,
                         end=events["clk_rise"][-1] + 1e-9, sequence=sequence)
    assert result["bad"] >= 2
    lone = dict(events)
    lone["clk_fall"] = np.delete(events["clk_fall"], 4)
    result = clock.judge(lone, en_high, [False] * len(en_high), list(SEQUENCE) + [3], REFERENCES,
                         end=events["clk_rise"][-1] + 1e-9, sequence=sequence)
    assert result["bad"] >= 1


def test_judge_rejects_missing_input():
    lengths = [REFERENCES[code] for code in SEQUENCE]
    events, en_high = events_of(lengths)
    with pytest.raises(ValueError):
        clock.judge(events, en_high[:-1], [False] * len(en_high), list(SEQUENCE) + [3], REFERENCES, 1.0)
    with pytest.raises(ValueError):
        clock.judge(events, en_high, [False] * len(en_high), list(SEQUENCE), REFERENCES, 1.0)
    partial = {code: REFERENCES[code] for code in range(7)}
    with pytest.raises(ValueError):
        clock.judge(events, en_high, [False] * len(en_high), list(SEQUENCE) + [3], partial, 1.0)
    empty = {name: np.array([]) for name in events}
    with pytest.raises(ValueError):
        clock.judge(empty, [], [], [], REFERENCES, 1.0)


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
    assert run["measured"] != run["expected"]


def test_follow_without_dis_fails():
    data, _ = synthetic_run([3, 3])
    data["v(fixed)"] = np.zeros_like(data["time"])
    data["v(dis)"] = np.zeros_like(data["time"])
    with pytest.raises(ValueError):
        clock.follow(data, 1.8, lambda fixed: [])
