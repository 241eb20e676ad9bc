"""hop bench: shortest of 128 hop periods against the code-7 period, and the codes visited."""
import os
import sys

from dighop import clock, lfsr, measure, waveform

HOPS = 128
SETTLE_S = 3e-6


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = waveform.load(os.path.join(waveform.run_dir(), "hop.txt"))
    run = clock.follow(data, vdd, lambda fixed: lfsr.codes(len(fixed), fixed=fixed))
    if len(run["lengths"]) < HOPS:
        sys.exit(f"hop: {len(run['lengths'])} hop periods came, {HOPS} needed")
    lengths = run["lengths"][:HOPS]
    codes = run["measured"][:HOPS]
    wrong = sum(1 for seen, want in zip(codes, run["expected"][:HOPS]) if seen != want)

    held_starts, held_lengths = clock.clock_periods(data, vdd, clk="v(clk_held)")
    held = held_lengths[held_starts > SETTLE_S]
    if held.size < 4:
        sys.exit("hop: the copy at code 7 gave too few periods")

    print(f"code7_period_ns = {held.mean() * 1e9:.3f}")
    print(f"shortest_hop_ns = {lengths.min() * 1e9:.3f}")
    print(f"wrong_codes = {wrong}")
    waveform.emit("min_period_ratio", measure.hop_ratio(lengths, held))
    waveform.emit("codes_visited", measure.codes_visited(codes))


if __name__ == "__main__":
    main()
