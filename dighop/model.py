"""Parameters of the real-number model from block runs, and runs of the model itself."""
import os
import subprocess

import numpy as np

from dighop import measure, spectrum, waveform

CODES = 8
MODEL_SOURCES = ("model/model_tb.sv", "model/dighop_model.sv", "rtl/sequencer.sv")
PARAMETERS = tuple(f"c_on_pf{code}" for code in range(CODES)) + (
    "delta_v", "i_ch_ua", "n_discharge", "d_hi_ns", "d_lo_ns")


def window(time, voltage, low, high, direction, after=0.0):
    """Times at which a swept voltage first passes low and high (rising) or high and low
    (falling) after a given time."""
    if not low < high:
        raise ValueError("the window's low end must lie below its high end")
    first, second = (low, high) if direction > 0 else (high, low)
    starts = waveform.crossings(time, voltage, first, direction)
    starts = starts[starts > after]
    if starts.size == 0:
        raise ValueError(f"the sweep never passes {first:.4g} V after {after:.4g} s")
    ends = waveform.crossings(time, voltage, second, direction)
    ends = ends[ends > starts[0]]
    if ends.size == 0:
        raise ValueError(f"the sweep never reaches {second:.4g} V after {starts[0]:.4g} s")
    return starts[0], ends[0]


def charge(time, current, start, stop):
    """Integral of a current from start to stop, with both ends interpolated."""
    return measure.mean_over(time, current, start, stop) * (stop - start)


def two_slopes(charge_fast, slope_fast, charge_slow, slope_slow, span):
    """Capacitance and mean current of a node swept twice over the same span.

    A source that sweeps a node of capacitance C, which a current I also charges, delivers
    C span - I span / slope, so two slopes give both.
    """
    if not (slope_fast > slope_slow > 0 and span > 0):
        raise ValueError("two different positive slopes and a positive span are needed")
    current = (charge_fast - charge_slow) / (span * (1 / slope_slow - 1 / slope_fast))
    capacitance = (charge_fast + current * span / slope_fast) / span
    if capacitance <= 0 or current <= 0:
        raise ValueError(f"the sweeps give C = {capacitance:.4g} F and I = {current:.4g} A")
    return capacitance, current


def trip_delays(time, saw, dis, level, vdd, direction):
    """Delays from SAW passing a threshold (rising or falling) to the next DIS edge
    (rising or falling)."""
    passes = waveform.crossings(time, saw, level, direction)
    edges = waveform.crossings(time, dis, vdd / 2, direction, hysteresis=0.2 * vdd)
    delays = []
    for moment in passes:
        later = edges[edges > moment - 5e-9]
        if later.size:
            delays.append((moment, later[0] - moment))
    return delays


def discharge_currents(time, saw, current, dis, capacitance, vdd):
    """Mean net discharge current over each whole DIS pulse, from the source's charge.

    While DIS is high the source delivers C dV plus the twin's current less the DAC's.
    """
    rises = waveform.crossings(time, dis, vdd / 2, +1, hysteresis=0.2 * vdd)
    falls = waveform.crossings(time, dis, vdd / 2, -1, hysteresis=0.2 * vdd)
    found = []
    for rise in rises:
        after = falls[falls > rise]
        if after.size == 0:
            continue
        fall = after[0]
        delivered = charge(time, current, rise, fall)
        swing = np.interp(fall, time, saw) - np.interp(rise, time, saw)
        found.append((rise, (delivered - capacitance * swing) / (fall - rise)))
    return found


def write_parameters(path, values):
    """The model's parameter file, one 'name value' line each, in a fixed order."""
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise ValueError(f"model parameters missing: {', '.join(missing)}")
    with open(path, "w") as handle:
        for name in PARAMETERS:
            value = float(values[name])
            if not np.isfinite(value) or (value <= 0 and not name.startswith("d_")):
                raise ValueError(f"model parameter {name} = {value!r} is not usable")
            handle.write(f"{name} {value:.9g}\n")


def compile_model(folder, root, defines=()):
    """Build the model testbench with Icarus in folder; the path of its image."""
    os.makedirs(folder, exist_ok=True)
    image = os.path.join(folder, "model.vvp")
    command = ["iverilog", "-g2012", "-o", image] + [f"-D{name}" for name in defines]
    command += [os.path.join(root, source) for source in MODEL_SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not os.path.exists(image):
        raise RuntimeError(f"iverilog failed: {result.stderr.strip() or result.stdout.strip()}")
    return image


def run_model(image, folder, parameters, periods, fixed, name):
    """Run the model for a number of periods; (edge times in s, the code of each period)."""
    folder, parameters = os.path.abspath(folder), os.path.abspath(parameters)
    edges_path = os.path.join(folder, f"{name}_edges.txt")
    codes_path = os.path.join(folder, f"{name}_codes.txt")
    command = ["vvp", "-n", image, f"+model_params={parameters}", f"+periods={periods}",
               f"+edges={edges_path}", f"+codes={codes_path}"] + (["+fixed"] if fixed else [])
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    output = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in output.upper() or "ERROR" in output.upper():
        raise RuntimeError(f"model run {name} failed: {output.strip()[-400:]}")
    if not os.path.exists(edges_path):
        raise FileNotFoundError(f"{edges_path}: the model wrote nothing")
    edges = spectrum.read_edges(edges_path)
    codes = read_column(codes_path, int)
    if edges.size != periods + 1 or codes.size != periods:
        raise ValueError(f"model run {name}: {edges.size} edges and {codes.size} codes "
                         f"for {periods} periods")
    return edges, codes


def read_column(path, kind):
    """One number a line, '#' lines skipped."""
    if not os.path.exists(path):
        raise FileNotFoundError(f"{path}: the model wrote nothing")
    values = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            try:
                values.append(kind(text))
            except ValueError:
                raise ValueError(f"{path}:{number}: '{text}' is not a number") from None
    return np.array(values)


def code_means(edges, codes):
    """Mean period of each code that occurs, {code: seconds}."""
    lengths = np.diff(edges)
    codes = np.asarray(codes)
    if lengths.size != codes.size:
        raise ValueError("one code per period is needed")
    return {int(code): float(lengths[codes == code].mean()) for code in np.unique(codes)}


def worst_error_pct(model, transistors):
    """Worst per-code difference of the model's mean period from the transistors', in %."""
    if set(model) != set(transistors) or not model:
        raise ValueError(f"codes differ: model {sorted(model)}, transistors {sorted(transistors)}")
    errors = {code: 100 * (model[code] / transistors[code] - 1) for code in transistors}
    worst = max(errors, key=lambda code: abs(errors[code]))
    return errors[worst], worst, errors
