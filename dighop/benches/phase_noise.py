"""phase_noise bench: trim at 27 C, then .noise of the currents, thresholds and comparators below 100 kHz."""
import csv
import os
import sys

import numpy as np

from dighop import phase_noise, waveform
from dighop.benches import decks, jitter
from dighop.benches import trim as trim_bench
from dighop import trim

TEMPLATE = "benches/phase_noise.sp"
RESISTOR_TEMPLATE = "benches/phase_noise_resistors.sp"

# top-level instances of each comparator's own noise: the comparator and the latch it drives
HIGH_OWN = ("xhi", "xload_high")
LOW_OWN = ("xlo", "xload_low")
TRIP_TOLERANCE = jitter.TRIP_TOLERANCE

# resistors of the check deck and the currents that the deck drives through them
RESISTORS = {"res_high_po": ("poly", 2e-6), "res_generic_nd": ("diff", 1e-6)}

# .noise runs of the deck, each written as NAME_noise.txt
RUNS = ("charge", "sink", "ladder", "high", "low")

SPECTRUM_FILE = "phase_noise.csv"
CONTRIBUTOR_FILE = "contributors.csv"
TOP_COUNT = 3
RANKING_HZ = 10e3


def khz(frequency):
    return f"{frequency / 1e3:g}khz"


def resistor_deck(header, root):
    with open(os.path.join(root, RESISTOR_TEMPLATE)) as handle:
        return header + "\n" + handle.read()


def row(path, columns):
    return dict(zip(columns, jitter.first_row(path, columns)))


def fixed_mhz(result):
    """Fixed-mode frequency at 27 C of the trimmed code, measured or predicted from the nearest run."""
    if result.code in result.measured:
        return result.measured[result.code]
    nearest = min(result.measured, key=lambda code: (abs(code - result.code), code))
    return trim.predicted_mhz(result.measured[nearest], nearest, result.code)


def resistor_figures(folder, temp):
    voltages = row(os.path.join(folder, "resistors_op.txt"), ["v(poly)", "v(diff)"])
    found = {}
    for name, (node, current) in RESISTORS.items():
        frequency, _, output, _ = phase_noise.load_spectra(os.path.join(folder, f"{node}_noise.txt"))
        ratio, rise = phase_noise.resistor_check(frequency, output, voltages[f"v({node})"] / current, temp)
        found[f"{name}_thermal_ratio"] = ratio
        found[f"{name}_low_frequency_rise"] = rise
    return found


def silent_resistors(paths, *runs):
    """Kit resistors (instance paths) with no generator above zero in any run."""
    silent = []
    for path in paths:
        prefix = path.lower() + "."
        loud = [density for run in runs for name, density in run.items()
                if name.lower().startswith(prefix) and np.max(density) > 0]
        if not loud:
            silent.append(path)
    return silent


def figures(folder, vdd, f0_hz, deck_text, netlist_text):
    def at(name):
        return os.path.join(folder, name)

    # operating points
    charge_op = row(at("charge_op.txt"), ["v(vh)", "v(vl)", "i(vsaw)", "i(vdd)"])
    sink_op = row(at("sink_op.txt"), ["v(dis)", "v(hold)", "i(vsaw)"])
    for name in ("v(dis)", "v(hold)"):
        if abs(sink_op[name] - vdd) > 0.01 * vdd:
            raise ValueError(f"{at('sink_op.txt')}: {name} is {sink_op[name]:.3f} V, not high")
    charge_current = charge_op["i(vsaw)"]
    sink_current = -sink_op["i(vsaw)"]
    if not charge_current > 0:
        raise ValueError(f"the charge current into SAW is {charge_current:.4g} A, it must flow in")
    if not sink_current > 0:
        raise ValueError(f"the sink draws {sink_current:.4g} A from SAW, it must draw current out")
    swing = charge_op["v(vh)"] - charge_op["v(vl)"]
    supply_current = -charge_op["i(vdd)"]
    if not supply_current > 0:
        raise ValueError(f"the supply current is {supply_current:.4g} A")
    charge_pulled = row(at("charge_pulled.txt"), ["i(vsaw)"])["i(vsaw)"]
    sink_pulled = -row(at("sink_pulled.txt"), ["i(vsaw)"])["i(vsaw)"]
    sign = phase_noise.shared_sign(charge_current, charge_pulled, sink_current, sink_pulled)
    high_trip = jitter.trip(at("trip_high.txt"), "v(set)", "v(xload_high.set_n)", vdd)
    low_trip = jitter.trip(at("trip_low.txt"), "v(rst)", "v(xload_low.latch_q)", vdd)

    # spectra, each cut to its generators' totals once read, which leaves about a tenth of it
    grids, runs = [], {}
    for name in RUNS:
        grid, runs[name], output, given = phase_noise.load_spectra(at(f"{name}_noise.txt"))
        grids.append(grid)
        if name in ("high", "low"):
            runs[f"{name}_gain"] = phase_noise.gain(output, given, at(f"{name}_noise.txt"))
        phase_noise.write_totals(at(f"{name}_generators.txt"), grid, runs[name], output, given)
        os.remove(at(f"{name}_noise.txt"))
    frequency = phase_noise.same_grid(*grids)
    charge = runs["charge"]

    resistors = jitter.kit_resistors(netlist_text, deck_text)
    if not resistors:
        raise ValueError("the deck holds no kit resistor, so the ladder's noise is missing")
    silent = silent_resistors(resistors, *(runs[name] for name in RUNS))
    if silent:
        raise ValueError(f"resistors without noise: {', '.join(silent)}")

    high = phase_noise.referred(runs["high"], runs["high_gain"])
    low = phase_noise.referred(runs["low"], runs["low_gain"])
    high_own = phase_noise.under(high, HIGH_OWN)
    low_own = phase_noise.under(low, LOW_OWN)
    result = phase_noise.budget(frequency, charge, runs["sink"], runs["ladder"], high_own, low_own,
                                charge_current, sink_current, swing)
    s_y = result.total()
    level = phase_noise.phase_noise_dbc(frequency, s_y, f0_hz)
    power = supply_current * vdd

    found = {
        "charge_current_ua": charge_current * 1e6,
        "sink_current_ua": sink_current * 1e6,
        "discharge_ratio": result.ratio,
        "threshold_swing_v": swing,
        "high_trip_v": high_trip,
        "low_trip_v": low_trip,
        "high_gain": float(runs["high_gain"][0]),
        "low_gain": float(runs["low_gain"][0]),
        "shared_sign_check": sign,
        "supply_current_ua": supply_current * 1e6,
        "power_uw": power * 1e6,
    }
    for offset in phase_noise.REPORT_HZ:
        found[f"l_{khz(offset)}_dbc"] = 10 * np.log10(f0_hz ** 2 * phase_noise.at(frequency, s_y, offset)
                                                      / (2 * offset ** 2))
    found["fractional_rms_ppm"] = phase_noise.rms_fractional(frequency, s_y) * 1e6
    found["fom_1khz_db"] = phase_noise.figure_of_merit(found["l_1khz_dbc"], f0_hz, power)
    groups = result.by_group()
    for offset in phase_noise.REPORT_HZ:
        for group, share in phase_noise.shares(groups, offset, frequency).items():
            found[f"share_{group}_{khz(offset)}"] = share
    found["shared_sink_over_charge"] = phase_noise.shared_agreement(
        result, charge, runs["sink"], charge_current, sink_current, RANKING_HZ)
    zero = np.zeros_like(frequency)
    outside = {name: np.hypot(high.get(name, zero) if name not in high_own else zero,
                              low.get(name, zero) if name not in low_own else zero)
               for name in set(high) | set(low)}
    found[f"bias_via_comparators_bound_{khz(RANKING_HZ)}"] = phase_noise.bias_through_comparators(
        result, charge, runs["sink"], runs["ladder"], outside, RANKING_HZ)

    contributors = result.by_contributor()
    ranking = phase_noise.largest({name: values for name, (values, _) in contributors.items()},
                                  RANKING_HZ, frequency, TOP_COUNT)
    write_spectrum(at(SPECTRUM_FILE), frequency, s_y, level, groups)
    write_contributors(at(CONTRIBUTOR_FILE), frequency, contributors)
    return found, ranking, {name: group for name, (_, group) in contributors.items()}


def write_spectrum(path, frequency, s_y, level, groups):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz", "s_y_per_hz", "l_dbc_per_hz"] + [f"s_y_{group}" for group in groups])
        for index, value in enumerate(frequency):
            writer.writerow([f"{value:.6g}", f"{s_y[index]:.6e}", f"{level[index]:.4f}"]
                            + [f"{groups[group][index]:.6e}" for group in groups])


def write_contributors(path, frequency, contributors):
    """Each device's share of S_y at the report frequencies, largest at 10 kHz first."""
    total = sum(values for values, _ in contributors.values())
    shares = {name: [float(np.interp(offset, frequency, values) / np.interp(offset, frequency, total))
                     for offset in phase_noise.REPORT_HZ]
              for name, (values, _) in contributors.items()}
    order = sorted(shares, key=lambda name: (-shares[name][1], name))
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["device", "group"] + [f"share_{khz(offset)}" for offset in phase_noise.REPORT_HZ])
        for name in order:
            writer.writerow([name, contributors[name][1]] + [f"{share:.6f}" for share in shares[name]])


def main():
    environment = os.environ
    root = os.getcwd()
    temp = float(environment["SIGNOFF_TEMP"])
    vdd = float(environment["SIGNOFF_VDD"])
    try:
        result = trim_bench.trim_at_27c(environment)
        f0_mhz = fixed_mhz(result)
        with open(environment["SIGNOFF_HEADER"]) as handle:
            header = handle.read()
        folder = os.path.join(environment["SIGNOFF_DIR"], "noise")
        resistor_folder = os.path.join(environment["SIGNOFF_DIR"], "resistors")
        deck_text = decks.at_code(header, environment["SIGNOFF_NETLIST"], TEMPLATE, result.code, temp, root)
        decks.run_all({folder: deck_text, resistor_folder: resistor_deck(header, root)})
        with open(environment["SIGNOFF_NETLIST"]) as handle:
            netlist_text = handle.read()
        found, ranking, groups = figures(folder, vdd, f0_mhz * 1e6, deck_text, netlist_text)
        found.update(resistor_figures(resistor_folder, temp))
    except (RuntimeError, ValueError, FileNotFoundError) as error:
        sys.exit(f"phase_noise: {error}")

    print("note: L(f) is an estimate from .noise at mid-ramp and at the comparators' trip points, "
          "because ngspice has no periodic noise analysis; it covers 10 Hz to 100 kHz, below the "
          "jitter figure's band")
    print("note: the shared part was separated generator by generator: each generator's noise on "
          "the charge current and on the sink is added in amplitude with weights (N - 1)/N and 1/N, "
          "so the gate bus and the bias chain behind it count once with weight one")
    print("note: power_uw is VDD times the supply current at mid-ramp (vtoi, dac with the charge "
          "current into SAW, both comparators, the bank's switches and two latch copies); the "
          "sequencer, CLK's load and VREF's 2 uA are left out")
    print(f"untrimmed_27c_mhz = {result.measured[trim.DEFAULT_CODE]:.5f}")
    print(f"trim_code = {result.code}")
    print(f"trim_code_clipped = {int(result.clipped)}")
    waveform.emit("f0_mhz", f0_mhz)
    for name, value in found.items():
        waveform.emit(name, value)
    for place, (name, share) in enumerate(ranking, start=1):
        print(f"note: contributor {place} at {RANKING_HZ / 1e3:g} kHz is {name} "
              f"({phase_noise.GROUP_NAMES[groups[name]]}), {100 * share:.1f}% of S_y")
        waveform.emit(f"contributor{place}_share_{khz(RANKING_HZ)}", share)


if __name__ == "__main__":
    main()
