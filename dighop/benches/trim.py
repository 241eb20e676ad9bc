"""trim bench: trim at 27 C by the product's procedure, then measure at the row's temperature."""
import os
import sys

import numpy as np

from dighop import clock, trim, waveform
from dighop.benches import decks

TEMPLATE = "benches/trim.sp"
TRIM_TEMP = 27.0
SETTLE_S = 3e-6
PERIODS = 8


def deck(header, netlist, code, temp, root):
    return decks.at_code(header, netlist, TEMPLATE, code, temp, root)


def check_code(data, code, vdd):
    """The TRIM pins of the run must carry the code."""
    bits = [data[f"v(trim{k})"][-1] > vdd / 2 for k in range(5)]
    seen = sum(1 << k for k, bit in enumerate(bits) if bit)
    if seen != code:
        raise ValueError(f"the run carried trim code {seen}, not {code}")


def fixed_mhz(data, vdd):
    """Mean fixed-mode frequency over the last settled periods."""
    starts, lengths = clock.clock_periods(data, vdd)
    settled = lengths[starts > SETTLE_S]
    if settled.size < PERIODS:
        raise ValueError(f"{settled.size} settled periods, {PERIODS} needed")
    return 1e-6 / float(np.mean(settled[-PERIODS:]))


def measure(name, code, temp, environment):
    folder = os.path.join(environment["SIGNOFF_DIR"], name)
    with open(environment["SIGNOFF_HEADER"]) as handle:
        header = handle.read()
    decks.run_all({folder: deck(header, environment["SIGNOFF_NETLIST"], code, temp, os.getcwd())})
    vdd = float(environment["SIGNOFF_VDD"])
    data = waveform.load(os.path.join(folder, "trim.txt"))
    check_code(data, code, vdd)
    return fixed_mhz(data, vdd)


def main():
    environment = os.environ
    temp = float(environment["SIGNOFF_TEMP"])
    try:
        measured = measure("untrimmed_27C", trim.DEFAULT_CODE, TRIM_TEMP, environment)
        code, clipped = trim.code_for(measured)
        trimmed = measure("trimmed", code, temp, environment)
        if temp == TRIM_TEMP:
            untrimmed = measured
        else:
            untrimmed = measure("untrimmed", trim.DEFAULT_CODE, temp, environment)
    except (RuntimeError, ValueError, FileNotFoundError) as error:
        sys.exit(f"trim: {error}")
    print(f"untrimmed_27c_mhz = {measured:.5f}")
    print(f"trim_code = {code}")
    print(f"trim_code_clipped = {int(clipped)}")
    waveform.emit("fixed_freq_mhz", trimmed)
    waveform.emit("untrimmed_freq_mhz", untrimmed)


if __name__ == "__main__":
    main()
