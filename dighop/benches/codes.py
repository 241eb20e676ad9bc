"""codes bench: period of each of the eight codes held, and the steps between them."""
import os
import sys

import numpy as np

from dighop import clock, measure, waveform

SETTLE_S = 3e-6
PERIODS = 4


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = waveform.load(os.path.join(waveform.run_dir(), "codes.txt"))
    periods = []
    for code in range(clock.CODES):
        starts, lengths = clock.clock_periods(data, vdd, clk=f"v(clk{code})")
        settled = lengths[starts > SETTLE_S]
        if settled.size < PERIODS:
            sys.exit(f"codes: code {code} gave {settled.size} settled periods, {PERIODS} needed")
        period = float(np.mean(settled[-PERIODS:]))
        periods.append(period)
        waveform.emit(f"period_ns_code{code}", period * 1e9)
    ratios = measure.step_ratios(periods)
    for code, ratio in enumerate(ratios):
        waveform.emit(f"step_ratio_code{code}", ratio)
    waveform.emit("step_ratio_min", ratios.min())
    waveform.emit("step_ratio_max", ratios.max())


if __name__ == "__main__":
    main()
