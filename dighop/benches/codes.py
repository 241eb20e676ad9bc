"""codes bench: period of each of the eight codes held, and the steps between them."""
import os
import sys

from dighop import measure, waveform
from dighop.benches import held


def main():
    environment = os.environ
    vdd = float(environment["SIGNOFF_VDD"])
    try:
        folders = held.run_codes(environment, range(8))
        periods = []
        for code, folder in sorted(folders.items()):
            _, lengths = held.periods(os.path.join(folder, "held.txt"), vdd, code)
            periods.append(held.reference(lengths))
    except (RuntimeError, ValueError, KeyError, FileNotFoundError) as error:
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
