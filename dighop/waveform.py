"""Waveforms written by ngspice's wrdata, and the edges and periods in them."""
import os

import numpy as np


def run_dir():
    """Folder of the current signoff run (post scripts), or the working folder."""
    return os.environ.get("SIGNOFF_DIR", os.getcwd())


def load(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames set."""
    if not os.path.exists(path):
        raise FileNotFoundError(f"{path}: no waveform was written")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            words = line.split()
            if not words:
                continue
            if len(words) != len(header):
                raise ValueError(f"{path}:{number}: {len(words)} columns, header has {len(header)}")
            rows.append([float(word) for word in words])
    if len(header) < 2 or not rows:
        raise ValueError(f"{path}: no data")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise ValueError(f"{path}: time runs backwards")
    return {name: data[:, column] for column, name in enumerate(header)}


def crossings(time, value, level, direction, hysteresis=0.0):
    """Times at which value crosses level, rising (+1) or falling (-1), interpolated.

    A crossing counts only after the signal has been at least `hysteresis` on the other
    side of the level, so ringing near the level gives one edge.
    """
    if direction not in (1, -1):
        raise ValueError("direction is +1 (rising) or -1 (falling)")
    time = np.asarray(time, dtype=float)
    value = direction * (np.asarray(value, dtype=float) - level)
    if time.shape != value.shape or time.size < 2:
        raise ValueError("time and value must be equal arrays of two points or more")
    armed = value[0] < -hysteresis
    found = []
    for k in range(1, time.size):
        if not armed:
            armed = value[k] < -hysteresis
            continue
        if value[k - 1] < 0 <= value[k]:
            share = -value[k - 1] / (value[k] - value[k - 1])
            found.append(time[k - 1] + share * (time[k] - time[k - 1]))
            armed = False
    return np.array(found)


def periods(edge_times):
    """Periods between successive edges, with the time at which each starts."""
    edge_times = np.asarray(edge_times, dtype=float)
    if edge_times.size < 2:
        raise ValueError("fewer than two edges")
    return edge_times[:-1], np.diff(edge_times)


def sample(time, value, at):
    """Value of a waveform at given times, by interpolation."""
    return np.interp(at, time, value)


def emit(name, value):
    """Print one figure as signoff reads it."""
    if value is None or not np.isfinite(value):
        raise ValueError(f"{name}: no finite value")
    print(f"{name} = {value:.6g}")
