"""hop bench: shortest of 128 hop periods against the code-7 period, and the codes visited.

The copy held at code 7 runs first, as its own deck, because two free-running oscillators in
one matrix take several times the time steps of one, and its period sets the length of the
hopping run. The hops are counted after the first period, which runs on the reset code.
"""
import os
import sys

from dighop import clock, lfsr, measure, waveform
from dighop.benches import decks, held

HOPS = 128
EN_RISE_S = 0.1e-6
# The run is long enough for the reset code's period and the 128 hops, each estimated from the
# code-7 period scaled by the hop frequencies, with this margin: the steps run up to 1.24 of
# their nominal (codes bench, clean-clone CI run of 3ec5eca), so code 0 comes about 6% longer
# than the estimate.
LENGTH_MARGIN = 1.15


def stop_time(code7_period, hops=HOPS):
    """Length of the hopping run, from the code-7 period and the codes after reset."""
    codes = [lfsr.FIXED_CODE] + lfsr.codes(hops + 1)
    estimate = sum(code7_period * clock.frequency_mhz(7) / clock.frequency_mhz(code)
                   for code in codes)
    return EN_RISE_S + LENGTH_MARGIN * estimate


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
        decks.run_all({code7: held.deck(header, netlist, root, 7)})
        _, lengths = held.periods(os.path.join(code7, "held.txt"), vdd, 7)
        reference = held.reference(lengths)

        deck = decks.compose(header, netlist, "benches/hop.sp", root)
        if deck.count(".csparam stop_time=68e-6") != 1:
            raise ValueError("benches/hop.sp must hold one '.csparam stop_time=68e-6' line")
        deck = deck.replace(".csparam stop_time=68e-6",
                            f".csparam stop_time={stop_time(reference):.4g}")
        decks.run_all({hopping: deck})
        figures = judge(waveform.load(os.path.join(hopping, "hop.txt")), reference, vdd)
    except (RuntimeError, ValueError, FileNotFoundError) as error:
        sys.exit(f"hop: {error}")
    for name in ("code7_period_ns", "shortest_hop_ns", "wrong_codes"):
        print(f"{name} = {figures[name]:.6g}")
    waveform.emit("min_period_ratio", figures["min_period_ratio"])
    waveform.emit("codes_visited", figures["codes_visited"])


if __name__ == "__main__":
    main()
