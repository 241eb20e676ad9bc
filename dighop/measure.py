"""Figures of the whole-clock benches: code steps, hop periods, supply current, start-up."""
import numpy as np

from dighop import clock, waveform

FIXED_CODE = 3


def step_ratios(periods):
    """Each period step against its nominal, for codes 0..6 against the next code up.

    The nominal steps are those of the hop frequencies, scaled to the measured code-3
    period, which is what a trim to 2.5 MHz would set. A step of the wrong sign gives a
    negative ratio.
    """
    periods = np.asarray(periods, dtype=float)
    if periods.shape != (clock.CODES,) or not np.all(np.isfinite(periods)) or np.any(periods <= 0):
        raise ValueError(f"expected eight positive periods, got {periods}")
    scale = periods[FIXED_CODE] * clock.frequency_mhz(FIXED_CODE)
    ratios = []
    for code in range(clock.CODES - 1):
        nominal = scale * (1 / clock.frequency_mhz(code) - 1 / clock.frequency_mhz(code + 1))
        ratios.append((periods[code] - periods[code + 1]) / nominal)
    return np.array(ratios)


def hop_ratio(hop_lengths, reference_lengths):
    """Shortest hop period against the mean period of the copy held at code 7."""
    hop_lengths = np.asarray(hop_lengths, dtype=float)
    reference_lengths = np.asarray(reference_lengths, dtype=float)
    if hop_lengths.size == 0 or reference_lengths.size == 0:
        raise ValueError("no periods")
    return float(hop_lengths.min() / reference_lengths.mean())


def codes_visited(codes):
    """Distinct valid codes in a run; a period with no valid code fails the run."""
    if any(code is None for code in codes):
        raise ValueError("a period has no valid thermometer code")
    return len(set(codes))


def mean_over(time, value, start, end):
    """Time average of a waveform between two instants, by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not time[0] <= start < end <= time[-1]:
        raise ValueError(f"window {start}..{end} is outside the waveform")
    inside = (time > start) & (time < end)
    grid = np.concatenate([[start], time[inside], [end]])
    samples = np.interp(grid, time, value)
    return float(np.sum(np.diff(grid) * (samples[1:] + samples[:-1]) / 2) / (end - start))


def settle_time(starts, lengths, codes, tolerance=0.02, tail=0.5):
    """Start of the first period from which every period is within a tolerance of its code's
    mean over the last part of the run, once the code has changed at least once.

    Returns None when the clock never settles or never hops.
    """
    starts = np.asarray(starts, dtype=float)
    lengths = np.asarray(lengths, dtype=float)
    if not len(starts) == len(lengths) == len(codes) or len(starts) < 4:
        raise ValueError("starts, lengths and codes must be equal and hold four periods or more")
    if any(code is None for code in codes):
        return None
    last = int(len(lengths) * (1 - tail))
    means = {}
    for code in set(codes[last:]):
        means[code] = np.mean([lengths[k] for k in range(last, len(lengths)) if codes[k] == code])
    good = [code in means and abs(lengths[k] / means[code] - 1) <= tolerance
            for k, code in enumerate(codes)]
    first_good = None
    for k in range(len(good) - 1, -1, -1):
        if not good[k]:
            break
        first_good = k
    changes = [k for k in range(1, len(codes)) if codes[k] != codes[k - 1]]
    if first_good is None or not changes:
        return None
    return float(max(starts[first_good], starts[changes[0]]))


def transition_times(time, value, vdd, direction, low=0.1, high=0.9):
    """10-90% times of every whole rising (+1) or falling (-1) edge of a logic waveform."""
    first, second = (low, high) if direction > 0 else (high, low)
    if not 0 < low < high < 1:
        raise ValueError("the edge's levels are shares of VDD between 0 and 1")
    starts = waveform.crossings(time, value, first * vdd, direction)
    ends = waveform.crossings(time, value, second * vdd, direction)
    found = []
    for start in starts:
        later = ends[ends > start]
        # the next edge of the same kind must not come first
        if later.size and not np.any((starts > start) & (starts < later[0])):
            found.append(later[0] - start)
    if not found:
        raise ValueError("no whole edge in the waveform")
    return np.array(found)


def duty_cycles(time, value, vdd):
    """High time over the period, for each whole period between rising edges at VDD/2."""
    rises = waveform.crossings(time, value, vdd / 2, +1, hysteresis=0.2 * vdd)
    falls = waveform.crossings(time, value, vdd / 2, -1, hysteresis=0.2 * vdd)
    duties = []
    for start, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < end)]
        if inside.size != 1:
            raise ValueError(f"{inside.size} falling edges in the period from {start:.4g} s")
        duties.append((inside[0] - start) / (end - start))
    if not duties:
        raise ValueError("no whole period in the waveform")
    return np.array(duties)
