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
        periods, rises, falls, duties = [], [], [], {}
        for code, folder in sorted(folders.items()):
            path = os.path.join(folder, "held.txt")
            _, lengths = held.periods(path, vdd, code)
            periods.append(held.reference(lengths))

            # CLK into its 0.5 pF: edges and duty of the settled periods
            data = waveform.load(path)
            rises.append(measure.transition_times(data["time"], data["v(clk)"], vdd, +1).max())
            falls.append(measure.transition_times(data["time"], data["v(clk)"], vdd, -1).max())
            duties[code] = measure.duty_cycles(data["time"], data["v(clk)"], vdd)[-3:].mean()
    except (RuntimeError, ValueError, KeyError, FileNotFoundError) as error:
        sys.exit(f"codes: {error}")
    for code, period in enumerate(periods):
        waveform.emit(f"period_ns_code{code}", period * 1e9)
    ratios = measure.step_ratios(periods)
    for code, ratio in enumerate(ratios):
        waveform.emit(f"step_ratio_code{code}", ratio)
    waveform.emit("step_ratio_min", ratios.min())
    waveform.emit("step_ratio_max", ratios.max())
    waveform.emit("clk_rise_ns", max(rises) * 1e9)
    waveform.emit("clk_fall_ns", max(falls) * 1e9)
    waveform.emit("clk_duty_code3", duties[3])
    waveform.emit("clk_duty_min", min(duties.values()))
    waveform.emit("clk_duty_max", max(duties.values()))


if __name__ == "__main__":
    main()
