"""jitter bench: trim at 27 C, then the comparators' .noise and the code-0 slope at the corner."""
import os
import sys

import numpy as np

from dighop import noise, trim, waveform
from dighop.design import N_DISCHARGE
from dighop.benches import trim as trim_bench
from dighop.benches import decks

TEMPLATE = "benches/jitter.sp"

DISCHARGE_RATIO = N_DISCHARGE

# The comparator's output must sit this close to the latch's threshold (share of VDD)
TRIP_TOLERANCE = 0.1
CAPACITANCE_SPREAD = 0.02


def deck(header, netlist, code, temp, root):
    return decks.at_code(header, netlist, TEMPLATE, code, temp, root)


def instance(line):
    """Name and subcircuit of an X line, or None for any other line."""
    words = line.split(";")[0].split()
    if not words or not words[0].lower().startswith("x"):
        return None
    ports = []
    for word in words[1:]:
        if "=" in word:
            break
        ports.append(word)
    if not ports:
        raise ValueError(f"no subcircuit on the line {line!r}")
    return words[0].lower(), ports[-1].lower()


def subcircuits(text):
    """Instances of each subcircuit in a netlist: {subckt: [(name, model), ...]}."""
    cells, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            cells[current] = []
        elif keyword == ".ends":
            current = None
        elif current is not None and instance(line):
            cells[current].append(instance(line))
    return cells


def kit_resistors(netlist_text, deck_text):
    """Instance paths of every kit resistor under the deck's top-level instances."""
    cells = subcircuits(netlist_text)
    paths = []
    for line in deck_text.splitlines():
        found = instance(line)
        if found is None:
            continue
        top, cell = found
        for name, model in cells.get(cell, []):
            if model.startswith("sky130_fd_pr__res_"):
                paths.append(f"{top}.{name}")
    return paths


def first_row(path, columns):
    """Values of some columns in the single row of an operating-point file."""
    data = waveform.load(path)
    missing = [column for column in columns if column not in data]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    return [float(data[column][0]) for column in columns]


def trip(path, output, latch, vdd):
    """SAW at the trip point, checked against the latch's threshold at that point."""
    saw, value, threshold = first_row(path, ["v(saw)", output, latch])
    if abs(value - threshold) > TRIP_TOLERANCE * vdd:
        raise ValueError(f"{path}: {output} sits at {value:.3f} V, the latch's threshold at "
                         f"{threshold:.3f} V, so the trip point was not found")
    return saw


def charge_current(path, low, high):
    """Harmonic mean of the charge current between VL and VH, which sets the mean slope."""
    data = waveform.load(path)
    saw = data[list(data)[0]]
    if "i(vsaw)" not in data:
        raise ValueError(f"{path}: no column i(vsaw)")
    if not (saw[0] <= low < high <= saw[-1]):
        raise ValueError(f"{path}: the sweep does not cover {low:.3f} to {high:.3f} V")
    grid = np.linspace(low, high, 101)
    current = np.interp(grid, saw, data["i(vsaw)"])
    if not np.all(current > 0):
        raise ValueError(f"{path}: the charge current does not flow into SAW")
    return float(1 / np.mean(1 / current))


def capacitance(path):
    """SAW's capacitance from the imaginary part of its admittance at a few frequencies."""
    data = waveform.load(path)
    frequency = data[list(data)[0]]
    if "saw_admittance" not in data:
        raise ValueError(f"{path}: no column saw_admittance")
    values = data["saw_admittance"] / (2 * np.pi * frequency)
    if not np.all(values > 0):
        raise ValueError(f"{path}: SAW shows no capacitance")
    if values.max() / values.min() - 1 > CAPACITANCE_SPREAD:
        raise ValueError(f"{path}: SAW's capacitance moves with frequency ({values.min():.4g} to "
                         f"{values.max():.4g} F)")
    return float(values.mean())


def run_noise(code, temp, environment, root):
    folder = os.path.join(environment["SIGNOFF_DIR"], "noise")
    with open(environment["SIGNOFF_HEADER"]) as handle:
        header = handle.read()
    text = deck(header, environment["SIGNOFF_NETLIST"], code, temp, root)
    decks.run_all({folder: text})
    return folder, text


def figures(folder, vdd, deck_text, netlist_text):
    def at(name):
        return os.path.join(folder, name)

    high_trip = trip(at("trip_high.txt"), "v(set)", "v(xload_high.set_n)", vdd)
    low_trip = trip(at("trip_low.txt"), "v(rst)", "v(xload_low.latch_q)", vdd)
    v_high, high_gain, _ = noise.comparator_rms(at("noise_high.txt"))
    v_low, low_gain, _ = noise.comparator_rms(at("noise_low.txt"))

    # every kit resistor must be a noise generator
    resistors = kit_resistors(netlist_text, deck_text)
    if not resistors:
        raise ValueError("the deck holds no kit resistor, so the ladder's noise is missing")
    silent = noise.silent_resistors(resistors, noise.generator_totals(at("generators_high.txt")),
                                    noise.generator_totals(at("generators_low.txt")))
    if silent:
        raise ValueError(f"resistors without noise: {', '.join(silent)}")

    vh, vl = first_row(at("bias.txt"), ["v(vh)", "v(vl)"])
    current = charge_current(at("charge.txt"), vl, vh)
    saw = capacitance(at("saw.txt"))
    slope = current / saw
    return {
        "vh_v": vh,
        "vl_v": vl,
        "high_trip_v": high_trip,
        "low_trip_v": low_trip,
        "high_gain": high_gain,
        "low_gain": low_gain,
        "v_h_uv": v_high * 1e6,
        "v_l_uv": v_low * 1e6,
        "noise_rss_uv": float(np.hypot(v_high, v_low)) * 1e6,
        "charge_current_ua": current * 1e6,
        "saw_code0_pf": saw * 1e12,
        "slope_mv_per_ns": slope * 1e-6,
        "period_jitter_ps": noise.period_jitter(v_high, v_low, slope, DISCHARGE_RATIO) * 1e12,
    }


def main():
    environment = os.environ
    root = os.getcwd()
    temp = float(environment["SIGNOFF_TEMP"])
    vdd = float(environment["SIGNOFF_VDD"])
    try:
        result = trim_bench.trim_at_27c(environment)
        measured, code, clipped = result.measured[trim.DEFAULT_CODE], result.code, result.clipped
        folder, deck_text = run_noise(code, temp, environment, root)
        with open(environment["SIGNOFF_NETLIST"]) as handle:
            netlist_text = handle.read()
        results = figures(folder, vdd, deck_text, netlist_text)
    except (RuntimeError, ValueError, FileNotFoundError) as error:
        sys.exit(f"jitter: {error}")

    print("note: period_jitter_ps is an estimate from .noise at the comparators' trip points, "
          "because ngspice has no periodic noise analysis and its devices are silent in transient")
    print(f"untrimmed_27c_mhz = {measured:.5f}")
    print(f"trim_code = {code}")
    print(f"trim_code_clipped = {int(clipped)}")
    for name, value in results.items():
        waveform.emit(name, value)


if __name__ == "__main__":
    main()
