"""current bench: supply current of the whole clock over whole hopping periods."""
import os
import sys

from dighop import clock, measure, waveform

# The run starts from a settled operating point, so only the first periods after EN are left out
SETTLE_S = 1e-6


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = waveform.load(os.path.join(waveform.run_dir(), "current.txt"))
    starts, lengths = clock.clock_periods(data, vdd)
    whole = starts[starts > SETTLE_S]
    if whole.size < 8:
        sys.exit(f"current: {whole.size} periods after settling, 8 needed")
    start, end = whole[0], whole[-1]
    supply = -data["i(vdd)"]
    current = measure.mean_over(data["time"], supply, start, end)
    print(f"periods_averaged = {whole.size - 1}")
    waveform.emit("supply_current_ua", current * 1e6)


if __name__ == "__main__":
    main()
