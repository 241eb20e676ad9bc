"""Periods of the clock, the code of each, and the check against the sequencer's reference."""
import numpy as np

from dighop import lfsr, waveform

CODES = 8
UNITS = 7


def frequency_mhz(code):
    """Nominal hop frequency of a code (0..7)."""
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} is outside 0..7")
    return 2.125 + 0.125 * code


def thermometer(code):
    """Unit bits T0..T6 of a code: T[k] = 1 for k < 7 - code."""
    frequency_mhz(code)
    return [1 if k < UNITS - code else 0 for k in range(UNITS)]


def decode(bits):
    """Code of a set of unit bits T0..T6, or None when they are not a thermometer code."""
    bits = [int(bit) for bit in bits]
    if len(bits) != UNITS or any(bit not in (0, 1) for bit in bits):
        raise ValueError(f"expected seven bits, got {bits}")
    ones = sum(bits)
    if bits != [1] * ones + [0] * (UNITS - ones):
        return None
    return UNITS - ones


def codes_at(data, times, vdd, prefix="v(t", suffix=")"):
    """Decode the unit lines T0..T6 of a wrdata table at given times."""
    columns = []
    for k in range(UNITS):
        name = f"{prefix}{k}{suffix}"
        if name not in data:
            raise KeyError(f"{name} is not in the waveform")
        columns.append(waveform.sample(data["time"], data[name], times) > vdd / 2)
    return [decode(bits) for bits in np.array(columns).T]


def clock_periods(data, vdd, clk="v(clk)"):
    """Start times and lengths of every whole period between rising edges of CLK."""
    edges = waveform.crossings(data["time"], data[clk], vdd / 2, +1, hysteresis=0.2 * vdd)
    return waveform.periods(edges)


# A CLK edge and its DIS edge lie within this of each other
PAIR_WINDOW = 5e-9
# No CLK pulse, high or low, is shorter than this
MIN_PULSE = 10e-9


def edges(data, vdd, clk="v(clk)", dis="v(dis)"):
    """Rising and falling edges of CLK and DIS."""
    time = data["time"]
    found = {}
    for name, column in (("clk", clk), ("dis", dis)):
        if column not in data:
            raise KeyError(f"{column} is not in the waveform")
        for label, direction in (("rise", +1), ("fall", -1)):
            found[f"{name}_{label}"] = waveform.crossings(time, data[column], vdd / 2, direction, 0.2 * vdd)
    return found


def _nearest(times, at, before, after):
    """Index of an edge within [at - before, at + after], or None."""
    if times.size == 0:
        return None
    index = int(np.searchsorted(times, at - before))
    if index < times.size and times[index] <= at + after:
        return index
    return None


def judge(events, en_high, fixed_high, measured, references, end, tolerance=0.02,
          sequence=None, restart_window=20e-9):
    """Judge a whole run of the clock, period by period, with its stops and restarts.

    events holds the edge times (clk_rise, clk_fall, dis_rise, dis_fall, en_rise). en_high
    and fixed_high give the level of EN and FIXED at each rising edge of DIS. measured is the
    code seen at each CLK rising edge and references the held period of each code. The run starts at the first CLK rising edge, with the
    sequencer in reset. A DIS rising edge with EN low stops the clock after that discharge,
    and the next CLK rising edge must come when EN is high again. Edges after `end` are not
    judged. Returns the count of bad items and what each was.
    """
    clk_rise = np.asarray(events["clk_rise"], dtype=float)
    clk_fall = np.asarray(events["clk_fall"], dtype=float)
    dis_rise = np.asarray(events["dis_rise"], dtype=float)
    dis_fall = np.asarray(events["dis_fall"], dtype=float)
    en_rises = np.asarray(events["en_rise"], dtype=float)
    sequence = sequence or (lambda fixed: lfsr.codes(len(fixed), fixed=fixed) if fixed else [])
    if clk_rise.size < 2:
        raise ValueError("fewer than two CLK rising edges")
    if len(en_high) != dis_rise.size or len(fixed_high) != dis_rise.size:
        raise ValueError("one EN and one FIXED level are needed at each rising edge of DIS")
    if len(measured) != clk_rise.size:
        raise ValueError("one measured code is needed at each CLK rising edge")
    missing = sorted(set(range(8)) - set(references))
    if missing:
        raise ValueError(f"no reference period for codes {missing}")

    problems = []
    start = clk_rise[0]
    judged = lambda when: start - PAIR_WINDOW <= when <= end

    # every falling CLK edge has its DIS edge, and every rising DIS edge its CLK edge
    for when in clk_fall[[judged(x) for x in clk_fall]]:
        if _nearest(dis_rise, when, PAIR_WINDOW, 0.0) is None:
            problems.append(("CLK fell with no DIS edge", when))
    for when in dis_rise[[judged(x) for x in dis_rise]]:
        if when < end - PAIR_WINDOW and _nearest(clk_fall, when, 0.0, PAIR_WINDOW) is None:
            problems.append(("DIS rose with no CLK edge", when))

    # runt pulses
    for rise in clk_rise:
        fall = clk_fall[clk_fall > rise]
        if fall.size and judged(fall[0]) and fall[0] - rise < MIN_PULSE:
            problems.append(("short CLK high pulse", rise))
    for fall in clk_fall:
        rise = clk_rise[clk_rise > fall]
        if rise.size and judged(rise[0]) and rise[0] - fall < MIN_PULSE:
            problems.append(("short CLK low pulse", fall))

    # walk the run: each period's code and length, each stop and restart
    periods = []
    segment_fixed = []
    segment_first = 0
    expected = {}

    def close_segment():
        codes = sequence(segment_fixed)
        for offset, code in enumerate(codes):
            expected[segment_first + offset + 1] = code

    index = 0
    expected[0] = 3
    while index < clk_rise.size - 1 and clk_rise[index] <= end:
        rise = clk_rise[index]
        inside = np.flatnonzero((dis_rise > rise) & (dis_rise < clk_rise[index + 1]))
        if inside.size != 1:
            problems.append((f"{inside.size} DIS rising edges in one period", rise))
            index += 1
            continue
        edge = int(inside[0])
        segment_fixed.append(bool(fixed_high[edge]))
        following = clk_rise[index + 1]
        fall = _nearest(dis_fall, dis_rise[edge], 0.0, following - dis_rise[edge])
        if en_high[edge]:
            if fall is None or not dis_fall[fall] <= following <= dis_fall[fall] + PAIR_WINDOW:
                problems.append(("CLK did not rise with DIS falling", rise))
            periods.append((index, rise, following - rise))
        else:
            # a stop: CLK stays low until EN is high again and the discharge is over
            close_segment()
            en_back = en_rises[en_rises > dis_rise[edge]]
            if en_back.size == 0:
                problems.append(("CLK restarted with EN low", following))
            else:
                due = max(en_back[0], dis_fall[fall] if fall is not None else dis_rise[edge])
                if not due <= following <= due + restart_window:
                    problems.append(("restart not when EN rose", following))
            segment_fixed = []
            segment_first = index + 1
            expected[index + 1] = 3
        index += 1
    close_segment()

    # after the last CLK rising edge, a discharge that ends must be followed by a CLK edge:
    # at once while EN was high at its start, else once EN is high again
    for edge in np.flatnonzero(dis_rise > clk_rise[-1]):
        fall = _nearest(dis_fall, dis_rise[edge], 0.0, end - dis_rise[edge])
        if fall is None or dis_fall[fall] > end - restart_window:
            continue
        if en_high[edge]:
            problems.append(("no CLK edge after the last discharge", dis_fall[fall]))
            continue
        en_back = en_rises[en_rises > dis_rise[edge]]
        if en_back.size and max(en_back[0], dis_fall[fall]) < end - restart_window:
            problems.append(("no restart after EN rose", en_back[0]))

    for index, rise, length in periods:
        code = expected.get(index)
        if measured[index] != code:
            problems.append((f"code {measured[index]} where {code} was due", rise))
            continue
        if abs(length / references[code] - 1) > tolerance:
            problems.append((f"period {length * 1e9:.2f} ns against {references[code] * 1e9:.2f} ns of code {code}", rise))

    codes = [expected.get(index) for index, _, _ in periods]
    return {"bad": len(problems), "problems": problems, "periods": periods, "codes": codes,
            "expected": expected}


def follow(data, vdd, reference):
    """Whole periods after the first DIS edge, with their measured and expected codes.

    `reference(fixed_levels)` gives the code registered at each rising edge of DIS. A period
    runs on the code registered at the DIS edge just before it starts, which the sequencer
    took with the level of FIXED at that edge.
    """
    time = data["time"]
    dis_rising = waveform.crossings(time, data["v(dis)"], vdd / 2, +1, 0.2 * vdd)
    if dis_rising.size == 0:
        raise ValueError("DIS never rose")
    fixed_at_edge = waveform.sample(time, data["v(fixed)"], dis_rising) > vdd / 2
    expected_at_edge = reference([bool(level) for level in fixed_at_edge])

    starts, lengths = clock_periods(data, vdd)
    keep = starts > dis_rising[0]
    starts, lengths = starts[keep], lengths[keep]
    edge = np.searchsorted(dis_rising, starts) - 1
    return {
        "starts": starts,
        "lengths": lengths,
        "measured": codes_at(data, starts + 2e-9, vdd),
        "expected": [expected_at_edge[k] for k in edge],
        "held": [bool(fixed_at_edge[k]) for k in edge],
    }
