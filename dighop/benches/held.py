"""Held-code runs of the whole clock: the reference period of each code at a corner."""
import os
import re

import numpy as np

from dighop import clock, waveform
from dighop.benches import decks

TEMPLATE = "benches/held.sp"
# Slowest untrimmed frequency of code 3 at any corner, with margin, for the run length
SLOWEST_CODE3_MHZ = 1.9
START_S = 50e-9
# The judged periods must agree within this, or the run has not settled
SETTLED = 0.002
# flip-flops of the deck's edge counter
COUNTER_STAGES = 9


def deck(header, netlist, root, code, trim_code=16, temp=None, periods=4,
         slowest_mhz=SLOWEST_CODE3_MHZ, vdd=None):
    """A held-code deck long enough for `periods` whole periods at the slowest corner."""
    if temp is not None:
        header, count = re.subn(r"^\.temp\s+\S+\s*$", f".temp {temp:g}", header, flags=re.M)
        if count != 1:
            raise ValueError(f"the header holds {count} .temp lines, one expected")
    if vdd is not None:
        header, count = re.subn(r"^\.param vdd=\S+\s*$", f".param vdd={vdd:g}", header, flags=re.M)
        if count != 1:
            raise ValueError(f"the header holds {count} '.param vdd=' lines, one expected")
    longest = 2.5 / (slowest_mhz * clock.frequency_mhz(code)) * 1e-6
    stop = START_S + (periods + 0.6) * longest
    text = decks.compose(header, netlist, TEMPLATE, root)
    for name, value in (("code", f"{code:d}"), ("trim_code", f"{trim_code:d}")):
        text, count = re.subn(rf"^\.param {name}=\S+$", f".param {name}={value}", text, flags=re.M)
        if count != 1:
            raise ValueError(f"{TEMPLATE} must hold one '.param {name}=' line")
    text, count = re.subn(r"^\.csparam stop_time=\S+$", f".csparam stop_time={stop:.4g}", text, flags=re.M)
    if count != 1:
        raise ValueError(f"{TEMPLATE} must hold one '.csparam stop_time=' line")

    # the run ends once CLK has risen at the start and at the end of every period
    if not 1 <= periods < COUNTER_STAGES:
        raise ValueError(f"{periods} periods: the deck's edge counter holds {COUNTER_STAGES}")
    text, count = re.subn(r"^Aseen \[edge\d+\]", f"Aseen [edge{periods + 1}]", text, flags=re.M)
    if count != 1:
        raise ValueError(f"{TEMPLATE} must hold one 'Aseen [edgeN]' line")
    return text


def periods(path, vdd, code, trim_code=None):
    """Whole periods of a held run, after checking the unit lines and the trim pins."""
    data = waveform.load(path)
    starts, lengths = clock.clock_periods(data, vdd)
    seen = set(clock.codes_at(data, starts + 2e-9, vdd))
    if seen != {code}:
        raise ValueError(f"{path}: held run shows codes {sorted(seen, key=str)}, not {code}")
    if trim_code is not None:
        bits = [data[f"v(trim{k})"][-1] > vdd / 2 for k in range(5)]
        if sum(1 << k for k, bit in enumerate(bits) if bit) != trim_code:
            raise ValueError(f"{path}: the run did not carry trim code {trim_code}")
    return starts, lengths


def reference(lengths, count=3, tolerance=SETTLED):
    """Mean of the last `count` periods, which must agree within `tolerance`."""
    lengths = np.asarray(lengths, dtype=float)
    if lengths.size < count + 1:
        raise ValueError(f"{lengths.size} whole periods, {count + 1} needed")
    last = lengths[-count:]
    spread = (last.max() - last.min()) / last.mean()
    if spread > tolerance:
        raise ValueError(f"the last {count} periods spread by {100 * spread:.3f}%, "
                         f"more than {100 * tolerance:g}%: not settled")
    return float(last.mean())


def run_codes(environment, codes, trim_code=16, temp=None, prefix="held"):
    """Run held decks side by side; {code: folder} of each run."""
    with open(environment["SIGNOFF_HEADER"]) as handle:
        header = handle.read()
    root = os.getcwd()
    jobs, folders = {}, {}
    for code in codes:
        folder = os.path.join(environment["SIGNOFF_DIR"], f"{prefix}_code{code}")
        jobs[folder] = deck(header, environment["SIGNOFF_NETLIST"], root, code, trim_code, temp)
        folders[code] = folder
    decks.run_all(jobs)
    return folders
