"""model bench: block runs give the model its parameters, then the model against the transistors
and the spur in fixed and hopping mode."""
import os
import sys

import numpy as np

from dighop import clock, model, spectrum, trim, waveform
from dighop.benches import decks, held
from dighop.benches import trim as trim_bench

# Periods of each model record, enough for the spectrum to within about 0.3 dB
PERIODS = 40000
BANK_TEMPLATE = "benches/model_bank.sp"
SAW_TEMPLATE = "benches/model_saw.sp"

# Window of the ramp over which capacitance and current are taken, inside VL..VH
WINDOW = (0.32, 0.92)
# Sweeps of the open SAW node: settle, a fast and a slow ramp that stay below VH
SETTLE_S = 100e-9
SWEEP_LOW, SWEEP_HIGH = 0.25, 0.95
SLOPE_FAST, SLOPE_SLOW = 2.0e6, 1.0e6
# Trip cycles: SAW driven past each threshold by more than the clock's own over- and undershoot
OVERDRIVE = 0.04
WARM_CYCLES = 2
# The delay of comp_hi falls steadily with the ramp's slope, so the fastest and the slowest
# code give its mean
TRIP_CODES = (7, 0)
# Slowest trimmed code-3 frequency, for the length of the held runs: the trimmed-frequency
# row's lower limit, 2.375 MHz, less margin
TRIMMED_SLOWEST_MHZ = 2.3


def compose(header, netlist, template, root, trim_code=None, replace=()):
    """Deck from the corner's header, the cells and a stimulus file."""
    with open(os.path.join(root, template)) as handle:
        text = handle.read()
    if trim_code is not None:
        replace = tuple(replace) + ((r".param trim_code=16", f".param trim_code={trim_code:d}"),)
    for old, new in replace:
        if text.count(old) != 1:
            raise ValueError(f"{template} must hold '{old}' once")
        text = text.replace(old, new)
    return header + f"\n.include {netlist}\n" + text.replace("$ROOT", root)


def pwl(points):
    return "Vsaw saw 0 pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def sweep_points():
    """Settle below VL, then a fast and a slow ramp, each from SWEEP_LOW to SWEEP_HIGH."""
    span = SWEEP_HIGH - SWEEP_LOW
    points = [(0.0, SWEEP_LOW), (SETTLE_S, SWEEP_LOW)]
    time = SETTLE_S + span / SLOPE_FAST
    points.append((time, SWEEP_HIGH))
    points += [(time + 20e-9, SWEEP_HIGH), (time + 70e-9, SWEEP_LOW), (time + 100e-9, SWEEP_LOW)]
    time += 100e-9 + span / SLOPE_SLOW
    points.append((time, SWEEP_HIGH))
    return points, time + 10e-9


def cycle_points(slopes, discharge_slope, bottom, top):
    """Ramps at given slopes from bottom to top, each followed by a discharge back."""
    points = [(0.0, bottom), (SETTLE_S, bottom)]
    time = SETTLE_S
    for slope in slopes:
        time += (top - bottom) / slope
        points.append((time, top))
        time += (top - bottom) / discharge_slope
        points.append((time, bottom))
    return points, time + 20e-9


def sweep_figures(path, vdd):
    """Capacitance and charge current of the open SAW node, and the ladder's levels."""
    data = waveform.load(path)
    time, saw = data["time"], data["v(saw)"]
    into = -data["i(Vsaw)"]
    span = WINDOW[1] - WINDOW[0]
    fast = model.window(time, saw, *WINDOW, +1, after=SETTLE_S / 2)
    slow = model.window(time, saw, *WINDOW, +1, after=fast[1])
    if np.any(data["v(dis)"][time > SETTLE_S / 2] > vdd / 2):
        raise ValueError(f"{path}: DIS rose during the sweeps, which must stay below VH")
    capacitance, current = model.two_slopes(
        model.charge(time, into, *fast), span / (fast[1] - fast[0]),
        model.charge(time, into, *slow), span / (slow[1] - slow[0]), span)
    late = time > SETTLE_S
    return {"capacitance": capacitance, "current": current,
            "vh": float(data["v(vh)"][late].mean()), "vl": float(data["v(vl)"][late].mean()),
            "vlh": float(data["v(vlh)"][late].mean())}


def bank_capacitances(path):
    """C_on of the bank alone at each code."""
    data = waveform.load(path)
    time = data["time"]
    start, stop = model.window(time, data["v(saw0)"], *WINDOW, +1)
    span = WINDOW[1] - WINDOW[0]
    return [model.charge(time, -data[f"i(Vsaw{code})"], start, stop) / span
            for code in range(clock.CODES)]


def cycle_figures(path, vdd, vh, vl, capacitance, codes):
    """Trip delays at each code's slope and the net discharge current, after the warm cycles."""
    data = waveform.load(path)
    time, saw, dis = data["time"], data["v(saw)"], data["v(dis)"]
    into = -data["i(Vsaw)"]
    highs = model.trip_delays(time, saw, dis, vh, vdd, +1)
    lows = model.trip_delays(time, saw, dis, vl, vdd, -1)
    discharges = model.discharge_currents(time, saw, into, dis, capacitance, vdd)
    cycles = WARM_CYCLES + len(codes)
    if not (len(highs) == len(lows) == len(discharges) == cycles):
        raise ValueError(f"{path}: {len(highs)} VH trips, {len(lows)} VL trips and "
                         f"{len(discharges)} discharges in {cycles} cycles")
    d_hi = {code: highs[WARM_CYCLES + index][1] for index, code in enumerate(codes)}
    d_lo = [delay for _, delay in lows[WARM_CYCLES:]]
    sinks = [current for _, current in discharges[WARM_CYCLES:]]
    return d_hi, float(np.mean(d_lo)), float(np.mean(sinks)), float(np.ptp(d_lo))


def main():
    environment = os.environ
    vdd = float(environment["SIGNOFF_VDD"])
    root = os.getcwd()
    folder = environment["SIGNOFF_DIR"]
    with open(environment["SIGNOFF_HEADER"]) as handle:
        header = handle.read()
    netlist = environment["SIGNOFF_NETLIST"]
    try:
        # trim at 27 C by the product's procedure
        result = trim_bench.trim_at_27c(environment)
        measured, trim_code, clipped = result.measured[trim.DEFAULT_CODE], result.code, result.clipped

        # transistors at the eight codes, queued first, as they take longest
        runs = decks.Runs()
        references = {}
        for code in range(clock.CODES):
            references[code] = os.path.join(folder, f"held_code{code}")
            runs.submit(references[code], held.deck(
                header, netlist, root, code, trim_code, slowest_mhz=TRIMMED_SLOWEST_MHZ))

        # bank alone, and the open SAW node at the trim code
        points, stop = sweep_points()
        blocks = {
            os.path.join(folder, "bank"): compose(header, netlist, BANK_TEMPLATE, root),
            os.path.join(folder, "sweep"): compose(
                header, netlist, SAW_TEMPLATE, root, trim_code,
                ((r"Vsaw saw 0 pwl(0 0.25)", pwl(points)),
                 (".csparam stop_time=1.3e-6", f".csparam stop_time={stop:.6g}"))),
        }
        for path, text in blocks.items():
            runs.submit(path, text, first=True)
        runs.wait(blocks)
        bank = bank_capacitances(os.path.join(folder, "bank", "bank.txt"))
        sweep = sweep_figures(os.path.join(folder, "sweep", "saw.txt"), vdd)
        load = sweep["capacitance"] - bank[0]
        c_on = [value + load for value in bank]
        current = sweep["current"]

        # trips at each code's slope, discharging at about N I_ch
        codes = list(TRIP_CODES)
        slopes = [current / c_on[3]] * WARM_CYCLES + [current / c_on[code] for code in codes]
        points, stop = cycle_points(slopes, 4 * current / c_on[0], sweep["vl"] - OVERDRIVE,
                                    sweep["vh"] + OVERDRIVE)
        trips = os.path.join(folder, "trips")
        runs.submit(trips, compose(
            header, netlist, SAW_TEMPLATE, root, trim_code,
            ((r"Vsaw saw 0 pwl(0 0.25)", pwl(points)),
             (".csparam stop_time=1.3e-6", f".csparam stop_time={stop:.6g}"))), first=True)
        runs.wait([trips])
        d_hi, d_lo, sink, d_lo_spread = cycle_figures(
            os.path.join(folder, "trips", "saw.txt"), vdd, sweep["vh"], sweep["vl"], c_on[0], codes)

        parameters = {f"c_on_pf{code}": c_on[code] * 1e12 for code in range(clock.CODES)}
        parameters.update(delta_v=sweep["vh"] - sweep["vl"], i_ch_ua=current * 1e6,
                          n_discharge=sink / current, d_hi_ns=np.mean(list(d_hi.values())) * 1e9,
                          d_lo_ns=d_lo * 1e9)
        parameter_path = os.path.join(folder, "model_params.txt")
        model.write_parameters(parameter_path, parameters)

        # the model, fixed and hopping
        image = model.compile_model(os.path.join(folder, "model"), root)
        fixed_edges, _ = model.run_model(image, folder, parameter_path, PERIODS, True, "fixed")
        hop_edges, hop_codes = model.run_model(image, folder, parameter_path, PERIODS, False,
                                               "hopping")
        spur = spectrum.reduction_db(fixed_edges, hop_edges)

        # transistors, settled periods of each code
        runs.wait(references.values())
        transistors = {}
        for code, path in references.items():
            _, lengths = held.periods(os.path.join(path, "held.txt"), vdd, code, trim_code)
            transistors[code] = held.reference(lengths)
        means = model.code_means(hop_edges, hop_codes)
        worst, worst_code, errors = model.worst_error_pct(means, transistors)
    except (RuntimeError, ValueError, KeyError, FileNotFoundError) as error:
        sys.exit(f"model: {error}")

    print(f"trim_code = {trim_code}")
    print(f"trim_code_clipped = {int(clipped)}")
    for name, value in parameters.items():
        waveform.emit(name, value)
    waveform.emit("c_load_pf", load * 1e12)
    waveform.emit("vh_v", sweep["vh"])
    waveform.emit("vl_v", sweep["vl"])
    waveform.emit("vlh_v", sweep["vlh"])
    waveform.emit("d_lo_spread_ns", d_lo_spread * 1e9)
    for code in TRIP_CODES:
        waveform.emit(f"d_hi_ns_code{code}", d_hi[code] * 1e9)
    for code in range(clock.CODES):
        waveform.emit(f"period_ns_code{code}", means[code] * 1e9)
        waveform.emit(f"transistor_ns_code{code}", transistors[code] * 1e9)
        waveform.emit(f"error_pct_code{code}", errors[code])
    waveform.emit("period_error_signed_pct", worst)
    print(f"period_error_code = {worst_code}")
    waveform.emit("period_error_pct", abs(worst))
    waveform.emit("fixed_peak_db", spur.fixed_peak_db)
    waveform.emit("hopping_peak_db", spur.hopping_peak_db)
    waveform.emit("spur_reduction_db", spur.reduction_db)


if __name__ == "__main__":
    main()
