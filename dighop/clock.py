"""Periods of the clock, the code of each, and the check against the sequencer's reference."""
import numpy as np

from dighop import waveform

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


def judge(lengths, codes, expected, tolerance=0.02):
    """Count the bad periods of a run.

    A period is bad when its code differs from the expected one, when its length is more
    than `tolerance` from the mean length of its code in the run, or when it is missing
    (fewer periods came than were expected).
    """
    lengths = np.asarray(lengths, dtype=float)
    if len(codes) != len(lengths):
        raise ValueError("one code is needed for each period")
    if len(expected) == 0:
        raise ValueError("no expected periods")
    count = min(len(lengths), len(expected))
    wrong_code = [k for k in range(count) if codes[k] != expected[k]]
    means = {}
    for code in set(codes[:count]) - {None}:
        means[code] = np.mean([lengths[k] for k in range(count) if codes[k] == code])
    wrong_length = [k for k in range(count) if codes[k] is not None
                    and abs(lengths[k] / means[codes[k]] - 1) > tolerance]
    missing = len(expected) - count
    bad = len(set(wrong_code) | set(wrong_length)) + missing
    return {"bad": bad, "wrong_code": wrong_code, "wrong_length": wrong_length,
            "missing": missing, "means": means}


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
