"""startup bench: from the supply ramp, and from EN after a long stop, to a settled, hopping clock."""
import os
import sys

import numpy as np

from dighop import clock, measure, waveform

# The clock stops within one period of EN falling; the stopped current is taken after this
STOP_WITHIN_S = 1e-6


def settle_after(data, vdd, begin, end):
    """Time from `begin` to a settled, hopping clock, with the periods that start before `end`."""
    starts, lengths = clock.clock_periods(data, vdd)
    keep = (starts >= begin) & (starts + lengths <= end)
    starts, lengths = starts[keep], lengths[keep]
    if len(lengths) < 8:
        raise ValueError(f"only {len(lengths)} periods came after {begin * 1e6:.2f} us")
    codes = clock.codes_at(data, starts + 2e-9, vdd)
    settle = measure.settle_time(starts, lengths, codes)
    if settle is None:
        raise ValueError(f"the clock after {begin * 1e6:.2f} us never settled with its codes changing")
    return settle - begin, len(lengths), len(set(codes))


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = waveform.load(os.path.join(waveform.run_dir(), "startup.txt"))
    time = data["time"]
    try:
        if "v(en)" not in data:
            raise ValueError("the run holds no v(en)")
        stop = waveform.crossings(time, data["v(en)"], vdd / 2, -1, 0.2 * vdd)
        restart = waveform.crossings(time, data["v(en)"], vdd / 2, +1, 0.2 * vdd)
        restart = restart[restart > stop[0]] if stop.size else restart[:0]
        if stop.size != 1 or restart.size != 1:
            raise ValueError(f"EN must fall once and rise once after it, it fell {stop.size} times")
        power_up, seen, codes = settle_after(data, vdd, 0.0, stop[0])
        from_en, seen_en, codes_en = settle_after(data, vdd, restart[0], time[-1])

        # first CLK edge from power-on and from EN, and the supply current while stopped
        edges = waveform.crossings(time, data["v(clk)"], vdd / 2, +1, 0.2 * vdd)
        if edges.size == 0 or not edges[edges > restart[0]].size:
            raise ValueError("no CLK edge after power-on or after EN rose")
        first_edge = edges[0]
        en_to_clk = edges[edges > restart[0]][0] - restart[0]
        if np.any((edges > stop[0] + STOP_WITHIN_S) & (edges < restart[0])):
            raise ValueError(f"CLK rose more than {STOP_WITHIN_S * 1e6:g} us after EN fell")
        if "i(Vdd)" not in data:
            raise ValueError("the run holds no i(Vdd)")
        stopped_ua = -1e6 * measure.mean_over(time, data["i(Vdd)"], stop[0] + STOP_WITHIN_S,
                                               restart[0])
    except ValueError as error:
        sys.exit(f"startup: {error}")
    print(f"periods_seen = {seen}")
    print(f"codes_seen = {codes}")
    print(f"power_up_settle_us = {power_up * 1e6:.4f}")
    print(f"en_restart_settle_us = {from_en * 1e6:.4f}")
    print(f"en_restart_codes_seen = {codes_en}")
    print(f"power_on_first_clk_us = {first_edge * 1e6:.4f}")
    print(f"en_to_first_clk_ns = {en_to_clk * 1e9:.3f}")
    print(f"stopped_supply_ua = {stopped_ua:.4f}")
    waveform.emit("settle_us", max(power_up, from_en) * 1e6)


if __name__ == "__main__":
    main()
