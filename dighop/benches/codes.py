"""codes bench: period of each of the eight codes held, and the steps between them."""
import os
import sys

from dighop import clock, measure, waveform

PERIODS = 4
EDGE_GUARD_S = 2e-9


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = waveform.load(os.path.join(waveform.run_dir(), "codes.txt"))
    starts, lengths = clock.clock_periods(data, vdd)
    first = clock.codes_at(data, starts + EDGE_GUARD_S, vdd)
    last = clock.codes_at(data, starts + lengths - EDGE_GUARD_S, vdd)
    try:
        periods = measure.held_periods(lengths, first, last, PERIODS)
    except ValueError as error:
        sys.exit(f"codes: {error}")
    for code, period in enumerate(periods):
        waveform.emit(f"period_ns_code{code}", period * 1e9)
    ratios = measure.step_ratios(periods)
    for code, ratio in enumerate(ratios):
        waveform.emit(f"step_ratio_code{code}", ratio)
    waveform.emit("step_ratio_min", ratios.min())
    waveform.emit("step_ratio_max", ratios.max())


if __name__ == "__main__":
    main()
