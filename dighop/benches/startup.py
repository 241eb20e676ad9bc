"""startup bench: time from the start of the supply ramp to a settled, hopping clock."""
import os
import sys

from dighop import clock, measure, waveform


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = waveform.load(os.path.join(waveform.run_dir(), "startup.txt"))
    starts, lengths = clock.clock_periods(data, vdd)
    if len(lengths) < 8:
        sys.exit(f"startup: only {len(lengths)} periods came")
    codes = clock.codes_at(data, starts + 2e-9, vdd)
    settle = measure.settle_time(starts, lengths, codes)
    if settle is None:
        sys.exit("startup: the clock never settled with its codes changing")
    print(f"periods_seen = {len(lengths)}")
    print(f"codes_seen = {len(set(codes))}")
    waveform.emit("settle_us", settle * 1e6)


if __name__ == "__main__":
    main()
