"""startup bench: from the supply ramp, and from EN after a long stop, to a settled, hopping clock."""
import os
import sys

from dighop import clock, measure, waveform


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
    except ValueError as error:
        sys.exit(f"startup: {error}")
    print(f"periods_seen = {seen}")
    print(f"codes_seen = {codes}")
    print(f"power_up_settle_us = {power_up * 1e6:.4f}")
    print(f"en_restart_settle_us = {from_en * 1e6:.4f}")
    print(f"en_restart_codes_seen = {codes_en}")
    waveform.emit("settle_us", max(power_up, from_en) * 1e6)


if __name__ == "__main__":
    main()
