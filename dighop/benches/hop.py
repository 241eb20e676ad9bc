"""hop bench: shortest of 128 hop periods against the code-7 period, and the codes visited.

The hopping clock and a copy held at code 7 run as two decks side by side, because two
free-running oscillators in one matrix take several times the time steps of one. The hops
are counted after the first period, which runs on the reset code.
"""
import os
import sys

from dighop import clock, lfsr, measure, waveform
from dighop.benches import decks, held

HOPS = 128


def judge(hop, reference, vdd):
    """Figures of a hopping run and of the run held at code 7."""
    run = clock.follow(hop, vdd, lambda fixed: lfsr.codes(len(fixed), fixed=fixed))
    if len(run["lengths"]) < HOPS:
        raise ValueError(f"{len(run['lengths'])} hop periods came, {HOPS} needed")
    lengths = run["lengths"][:HOPS]
    codes = run["measured"][:HOPS]
    wrong = sum(1 for seen, want in zip(codes, run["expected"][:HOPS]) if seen != want)

    return {
        "code7_period_ns": reference * 1e9,
        "shortest_hop_ns": lengths.min() * 1e9,
        "wrong_codes": wrong,
        "min_period_ratio": measure.hop_ratio(lengths, reference),
        "codes_visited": measure.codes_visited(codes),
    }


def main():
    environment = os.environ
    root = os.getcwd()
    folder = environment["SIGNOFF_DIR"]
    with open(environment["SIGNOFF_HEADER"]) as handle:
        header = handle.read()
    netlist = environment["SIGNOFF_NETLIST"]
    hopping, code7 = os.path.join(folder, "hopping"), os.path.join(folder, "held_code7")
    vdd = float(environment["SIGNOFF_VDD"])
    try:
        decks.run_all({hopping: decks.compose(header, netlist, "benches/hop.sp", root),
                       code7: held.deck(header, netlist, root, 7)})
        _, lengths = held.periods(os.path.join(code7, "held.txt"), vdd, 7)
        figures = judge(waveform.load(os.path.join(hopping, "hop.txt")), held.reference(lengths), vdd)
    except (RuntimeError, ValueError, FileNotFoundError) as error:
        sys.exit(f"hop: {error}")
    for name in ("code7_period_ns", "shortest_hop_ns", "wrong_codes"):
        print(f"{name} = {figures[name]:.6g}")
    waveform.emit("min_period_ratio", figures["min_period_ratio"])
    waveform.emit("codes_visited", figures["codes_visited"])


if __name__ == "__main__":
    main()
