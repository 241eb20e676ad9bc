"""Phase noise below 100 kHz: fractional-frequency noise from .noise spectra, and L(f)."""
import re

import numpy as np

from dighop import waveform

BAND_HZ = (10.0, 100e3)
RMS_BAND_HZ = (100.0, 100e3)
REPORT_HZ = (1e3, 10e3, 100e3)
FOM_OFFSET_HZ = 1e3
BOLTZMANN = 1.380649e-23

# Parts that ngspice writes beside each generator's total, after a '.' (MOS) or a '_'
PARTS = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg",
         "rs", "thermal"}
# The generators' totals must add up to the run's own output spectrum this closely
SUM_TOLERANCE = 1e-3
# Grids of two runs must agree this closely
GRID_TOLERANCE = 1e-6

GROUPS = ("charge", "sink", "shared", "thresholds", "comp_hi", "comp_lo")
GROUP_NAMES = {
    "charge": "DAC's own devices",
    "sink": "twin's own devices",
    "shared": "shared bias chain",
    "thresholds": "threshold ladder (VH - VL)",
    "comp_hi": "comp_hi and its latch input",
    "comp_lo": "comp_lo and its latch input",
}
# A generator counts as shared when the fractional noise it puts on the sink is within this
# factor (in power) of what it puts on the charge current
SHARED_SPREAD = 100.0


def check_grid(frequency, band=BAND_HZ, path="spectrum"):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2:
        raise ValueError(f"{path}: fewer than two frequencies")
    if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
        raise ValueError(f"{path}: a frequency is not a positive number")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path}: frequencies must rise")
    tolerance = 1e-9
    if frequency[0] > band[0] * (1 + tolerance) or frequency[-1] < band[1] * (1 - tolerance):
        raise ValueError(f"{path}: spectrum covers {frequency[0]:g} to {frequency[-1]:g} Hz, "
                         f"not {band[0]:g} to {band[1]:g} Hz")
    return frequency


def check_density(values, name, path="spectrum"):
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{path}: {name} holds a non-finite value")
    if np.any(values < 0):
        raise ValueError(f"{path}: {name} is negative")
    return values


def generator_name(vector):
    """Instance path of a generator from its vector name, e.g. 'xdac.xub_a.msky130_fd_pr__pfet_01v8'.

    ngspice writes 'onoise.m.PATH' for a MOS and 'onoise_r.PATH' or 'onoise_d.PATH' for other
    devices inside subcircuits, and 'onoise_NAME' for a top-level element.
    """
    if not vector.startswith("onoise") or len(vector) < 8 or vector[6] not in "._":
        raise ValueError(f"{vector} is not a generator's output noise")
    rest = vector[7:]
    kind, dot, path = rest.partition(".")
    if dot and len(kind) == 1:
        return path
    return rest


def contributor(path):
    """A block's device from a generator's path: 'xdac.xfd_3.msky130...' gives 'xdac.xfd'.

    Numbered or lettered copies (XFD_0 to XFD_9, the stacked XUB_A to XUB_C) count as one device.
    """
    parts = path.split(".")
    if len(parts) == 1:
        return path
    return parts[0] + "." + re.sub(r"_[^_]+$", "", parts[1])


def block(path):
    return path.split(".")[0]


def spectra(data, path="spectrum", band=BAND_HZ):
    """Frequency, each generator's output density and the run's output and input spectra.

    data holds the columns of a wrdata of every vector in a .noise run's spectral plot. A
    generator's parts (its flicker, channel and resistance noise) are left out, since its
    total holds them. The totals must add up to onoise_spectrum, or the names were misread.
    """
    names = list(data)
    if not names:
        raise ValueError(f"{path}: no columns")
    frequency = check_grid(data[names[0]], band, path)
    for column in ("onoise_spectrum", "inoise_spectrum"):
        if column not in data:
            raise ValueError(f"{path}: no column {column}")
    output = check_density(data["onoise_spectrum"], "onoise_spectrum", path)
    given = check_density(data["inoise_spectrum"], "inoise_spectrum", path)

    vectors = [name for name in names if name.startswith("onoise") and name != "onoise_spectrum"]
    present = set(vectors)
    generators = {}
    for vector in vectors:
        head, _, tail = max(vector.rpartition("."), vector.rpartition("_"), key=lambda part: len(part[0]))
        if tail in PARTS and head in present:
            continue
        generators[generator_name(vector)] = check_density(data[vector], vector, path)
    if not generators:
        raise ValueError(f"{path}: no generator's spectrum")

    total = np.sqrt(sum(density ** 2 for density in generators.values()))
    scale = np.maximum(output, np.finfo(float).tiny)
    if np.max(np.abs(total - output) / scale) > SUM_TOLERANCE:
        raise ValueError(f"{path}: the generators add up to {total[0]:.4g} at {frequency[0]:g} Hz "
                         f"against {output[0]:.4g} in onoise_spectrum")
    return frequency, generators, output, given


def load_spectra(path, band=BAND_HZ):
    return spectra(waveform.load(path), str(path), band)


def write_totals(path, frequency, generators, output, given):
    """A run's spectra cut to each generator's total, in the wrdata form that load_spectra reads."""
    names = sorted(generators)
    columns = [frequency, output, given] + [generators[name] for name in names]
    with open(path, "w") as handle:
        handle.write(" ".join(["frequency", "onoise_spectrum", "inoise_spectrum"]
                              + [f"onoise_{name}" for name in names]) + "\n")
        for index in range(len(frequency)):
            handle.write(" ".join(f"{column[index]:.10e}" for column in columns) + "\n")


def gain(output, given, path="spectrum"):
    """Gain from the input source to the output at each frequency, from the two densities."""
    output = check_density(output, "onoise_spectrum", path)
    given = check_density(given, "inoise_spectrum", path)
    if np.any(given <= 0) or np.any(output <= 0):
        raise ValueError(f"{path}: a density is zero, so no gain can be taken")
    return output / given


def referred(generators, gain_values):
    """Output densities over the gain at each frequency: the input-referred densities."""
    gain_values = np.asarray(gain_values, dtype=float)
    if not np.all(np.isfinite(gain_values)) or np.any(gain_values <= 0):
        raise ValueError("the gain is not a positive number at every frequency")
    return {name: density / gain_values for name, density in generators.items()}


def under(generators, instances):
    """Generators inside some top-level instances."""
    instances = {name.lower() for name in instances}
    return {name: density for name, density in generators.items() if block(name).lower() in instances}


def same_grid(*grids):
    first = np.asarray(grids[0], dtype=float)
    for other in grids[1:]:
        other = np.asarray(other, dtype=float)
        if other.shape != first.shape or np.any(np.abs(other / first - 1) > GRID_TOLERANCE):
            raise ValueError("the noise runs were taken on different frequency grids")
    return first


class Budget:
    """S_y of every generator, its group, and the weights that made it."""

    def __init__(self, frequency, generators, groups, charge_current, sink_current, swing):
        self.frequency = frequency
        self.generators = generators
        self.groups = groups
        self.charge_current = charge_current
        self.sink_current = sink_current
        self.swing = swing
        self.ratio = sink_current / charge_current - 1

    def current_term(self, charge, sink, name, at_hz):
        """A generator's amplitude on y through the two currents at a frequency (1/sqrt(Hz))."""
        zero = np.zeros_like(self.frequency)
        on_charge = np.interp(at_hz, self.frequency, charge.get(name, zero)) / self.charge_current
        on_sink = np.interp(at_hz, self.frequency, sink.get(name, zero)) / self.sink_current
        return float((self.ratio - 1) / self.ratio * on_charge + on_sink / self.ratio)

    def total(self):
        return sum(self.generators.values())

    def by_group(self):
        found = {group: np.zeros_like(self.frequency) for group in GROUPS}
        for name, values in self.generators.items():
            found[self.groups[name]] = found[self.groups[name]] + values
        return found

    def by_contributor(self):
        """{device: (S_y, group of its largest generator)}."""
        found, largest = {}, {}
        for name, values in self.generators.items():
            key = contributor(name)
            found[key] = found.get(key, 0) + values
            if key not in largest or values.sum() > largest[key][0]:
                largest[key] = (values.sum(), self.groups[name])
        return {key: (values, largest[key][1]) for key, values in found.items()}


def budget(frequency, charge, sink, thresholds, high, low, charge_current, sink_current, swing):
    """Fractional-frequency noise S_y (1/Hz) of every generator.

    charge and sink are the output densities (A/sqrt(Hz)) of the charge current and the sink's
    current at mid-ramp, thresholds that of VH - VL (V/sqrt(Hz)), high and low each comparator's
    own generators referred to its input (V/sqrt(Hz)). With N the net discharge over the
    charge current, the period T = C dV [1/I_ch + 1/(I_s - I_ch)] gives
    y = (N - 1)/N dI_ch/I_ch + 1/N dI_s/I_s - d(VH - VL)/dV - (dv_H - dv_L)/dV.
    A generator that moves both currents (the gate bus and the bias chain behind it) is added
    in amplitude across the two, so it counts once with its whole weight. That is exact where
    it moves both the same way, as a shared bias does, and an upper bound otherwise.
    Generators of the threshold and comparator terms are independent of the currents' and
    are added in power.
    """
    for name, value in (("charge current", charge_current), ("sink current", sink_current),
                        ("threshold swing", swing)):
        if not np.isfinite(value) or value <= 0:
            raise ValueError(f"{name} {value} must be positive")
    ratio = sink_current / charge_current - 1
    if not ratio > 1:
        raise ValueError(f"net discharge over charge current is {ratio:.3f}, the period equation "
                         f"needs more than 1")
    frequency = np.asarray(frequency, dtype=float)
    charge_weight = (ratio - 1) / ratio
    sink_weight = 1 / ratio

    zero = np.zeros_like(frequency)
    generators, groups = {}, {}
    names = set(charge) | set(sink) | set(thresholds) | set(high) | set(low)
    for name in names:
        on_charge = charge_weight * charge.get(name, zero) / charge_current
        on_sink = sink_weight * sink.get(name, zero) / sink_current
        terms = {
            "currents": (on_charge + on_sink) ** 2,
            "thresholds": (thresholds.get(name, zero) / swing) ** 2,
            "comp_hi": (high.get(name, zero) / swing) ** 2,
            "comp_lo": (low.get(name, zero) / swing) ** 2,
        }
        for term, values in terms.items():
            if values.shape != frequency.shape:
                raise ValueError(f"{name}: {term} spectrum is not on the frequency grid")
        generators[name] = sum(terms.values())

        largest = max(terms, key=lambda term: terms[term].sum())
        if largest == "currents":
            fraction_charge = np.sum((charge.get(name, zero) / charge_current) ** 2)
            fraction_sink = np.sum((sink.get(name, zero) / sink_current) ** 2)
            if fraction_sink * SHARED_SPREAD < fraction_charge:
                largest = "charge"
            elif fraction_charge * SHARED_SPREAD < fraction_sink:
                largest = "sink"
            else:
                largest = "shared"
        groups[name] = largest
    return Budget(frequency, generators, groups, charge_current, sink_current, swing)


def bias_through_comparators(result, charge, sink, thresholds, outside, at_hz):
    """Bound on the share of S_y at a frequency that the bias chain adds through the comparators.

    outside holds, referred to the input, the generators of a comparator run that lie outside
    the comparator and its latch. Those that act mainly through the thresholds are the
    ladder's and are counted in VH - VL. The rest reach the comparator through its bias and
    are left out of its term. Added in amplitude to their own current term, they would move
    S_y by at most the share returned.
    """
    zero = np.zeros_like(result.frequency)
    bound = 0.0
    for name, density in outside.items():
        currents = result.current_term(charge, sink, name, at_hz)
        on_thresholds = float(np.interp(at_hz, result.frequency, thresholds.get(name, zero))) / result.swing
        if currents <= on_thresholds:
            continue
        through = float(np.interp(at_hz, result.frequency, density)) / result.swing
        bound += 2 * currents * through + through ** 2
    return bound / at(result.frequency, result.total(), at_hz)


def shared_agreement(budget_result, charge, sink, charge_current, sink_current, at_hz):
    """Fractional noise of the shared generators on the sink over that on the charge current.

    Both currents follow the same gate bus, so this is near one when the shared part was
    found correctly.
    """
    names = [name for name, group in budget_result.groups.items() if group == "shared"]
    if not names:
        raise ValueError("no generator is shared between the charge current and the sink")
    frequency = budget_result.frequency
    on_charge = sum(np.interp(at_hz, frequency, charge[name]) ** 2 for name in names if name in charge)
    on_sink = sum(np.interp(at_hz, frequency, sink[name]) ** 2 for name in names if name in sink)
    if not on_charge > 0:
        raise ValueError("the shared generators put no noise on the charge current")
    return float(np.sqrt(on_sink / on_charge) * charge_current / sink_current)


def shared_sign(charge, charge_pulled, sink, sink_pulled):
    """Fractional change of the sink over that of the charge current for one DC pull on the bias.

    Positive when the shared chain moves both currents the same way, which is what adding
    its generators in amplitude assumes.
    """
    for name, value in (("charge", charge), ("charge_pulled", charge_pulled), ("sink", sink),
                        ("sink_pulled", sink_pulled)):
        if not np.isfinite(value) or value == 0:
            raise ValueError(f"{name} current {value} is not a finite, non-zero number")
    on_charge = charge_pulled / charge - 1
    on_sink = sink_pulled / sink - 1
    if on_charge == 0 or on_sink == 0:
        raise ValueError("the pull on the bias moved one of the currents not at all")
    ratio = on_sink / on_charge
    if ratio <= 0:
        raise ValueError(f"the bias pull moved the charge current by {100 * on_charge:+.3f}% and the "
                         f"sink by {100 * on_sink:+.3f}%, in opposite directions")
    return float(ratio)


def at(frequency, values, at_hz):
    """Power-law (log-log) interpolation of a positive spectrum."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    if not frequency[0] * (1 - 1e-9) <= at_hz <= frequency[-1] * (1 + 1e-9):
        raise ValueError(f"{at_hz:g} Hz lies outside the spectrum")
    if np.any(values <= 0):
        raise ValueError("the spectrum is not positive everywhere")
    return float(np.exp(np.interp(np.log(at_hz), np.log(frequency), np.log(values))))


def phase_noise_dbc(frequency, s_y, f0):
    """L(f) = 10 log10(f0^2 S_y(f) / (2 f^2)) in dBc/Hz."""
    frequency = check_grid(frequency, (frequency[0], frequency[-1]))
    s_y = check_density(s_y, "S_y")
    if not np.isfinite(f0) or f0 <= 0:
        raise ValueError(f"oscillator frequency {f0} must be positive")
    if np.any(s_y <= 0):
        raise ValueError("S_y is zero somewhere, so L(f) has no value")
    return 10 * np.log10(f0 ** 2 * s_y / (2 * frequency ** 2))


def band_power(frequency, s_y, low, high):
    """Integral of a spectrum over [low, high], each segment taken as a power law.

    White and 1/f spectra, and any sum of power laws sampled densely, come out exactly.
    """
    frequency = check_grid(frequency, (low, high))
    s_y = check_density(s_y, "S_y")
    if s_y.shape != frequency.shape:
        raise ValueError("spectrum and frequency grid differ in length")
    if np.any(s_y <= 0):
        raise ValueError("the spectrum is not positive everywhere")
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate([[low], frequency[inside], [high]])
    values = np.array([at(frequency, s_y, f) for f in grid])

    total = 0.0
    for f1, f2, s1, s2 in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        slope = np.log(s2 / s1) / np.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * np.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return float(total)


def rms_fractional(frequency, s_y, band=RMS_BAND_HZ):
    """RMS fractional frequency error over a band."""
    return float(np.sqrt(band_power(frequency, s_y, *band)))


def figure_of_merit(phase_noise_at_offset, f0, power_w, offset_hz=FOM_OFFSET_HZ):
    """FOM = L(offset) - 20 log10(f0 / offset) + 10 log10(P / 1 mW), in dB."""
    if not np.isfinite(phase_noise_at_offset):
        raise ValueError("L(f) is not a number")
    for name, value in (("f0", f0), ("power", power_w), ("offset", offset_hz)):
        if not np.isfinite(value) or value <= 0:
            raise ValueError(f"{name} {value} must be positive")
    return float(phase_noise_at_offset - 20 * np.log10(f0 / offset_hz) + 10 * np.log10(power_w / 1e-3))


def largest(contributions, at_hz, frequency, count=3):
    """The `count` largest of {name: S_y} at a frequency, as (name, share of their sum)."""
    if len(contributions) < count:
        raise ValueError(f"{len(contributions)} contributors, {count} asked for")
    values = {name: float(np.interp(at_hz, frequency, spectrum)) for name, spectrum in contributions.items()}
    total = sum(values.values())
    if not total > 0:
        raise ValueError(f"no noise at {at_hz:g} Hz")
    ranked = sorted(values, key=lambda name: (-values[name], name))[:count]
    return [(name, values[name] / total) for name in ranked]


def shares(contributions, at_hz, frequency):
    """{name: share of the sum at a frequency}."""
    values = {name: float(np.interp(at_hz, frequency, spectrum)) for name, spectrum in contributions.items()}
    total = sum(values.values())
    if not total > 0:
        raise ValueError(f"no noise at {at_hz:g} Hz")
    return {name: value / total for name, value in values.items()}


def resistor_check(frequency, density, resistance, temp_c, at_hz=1e3, low_hz=BAND_HZ[0]):
    """A resistor's noise power over 4kTR at at_hz, and how far its power rises at low_hz.

    density is the resistor's whole output density (V/sqrt(Hz)) with a current through it.
    A white resistor gives a ratio of one and no rise, and a 1/f part with its corner at f_c
    gives a rise of about f_c / low_hz.
    """
    if not np.isfinite(resistance) or resistance <= 0:
        raise ValueError(f"resistance {resistance} must be positive")
    frequency = check_grid(frequency, (low_hz, at_hz))
    density = check_density(density, "resistor density")
    if density.shape != frequency.shape:
        raise ValueError("spectrum and frequency grid differ in length")
    expected = 4 * BOLTZMANN * (temp_c + 273.15) * resistance
    power = density ** 2
    middle = at(frequency, power, at_hz)
    return middle / expected, at(frequency, power, low_hz) / middle - 1
