"""Comparator noise from .noise spectra, and the period jitter it gives."""
import os

import numpy as np

from dighop import waveform

BAND_HZ = (100e3, 10e9)


def band_rms(frequency, density, low=BAND_HZ[0], high=BAND_HZ[1]):
    """RMS of a noise density (V/sqrt(Hz)) integrated over [low, high] Hz.

    The power density is integrated by trapezoids, so the spectrum must cover the band
    and be sampled densely enough (ngspice's 'dec 20' is plenty).
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.ndim != 1:
        raise ValueError("frequency and density must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ValueError("the spectrum holds a non-finite value")
    if np.any(density < 0):
        raise ValueError("a noise density is negative")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must rise")
    tolerance = 1e-9
    if frequency[0] > low * (1 + tolerance) or frequency[-1] < high * (1 - tolerance):
        raise ValueError(f"spectrum covers {frequency[0]:g} to {frequency[-1]:g} Hz, not {low:g} to {high:g} Hz")
    power = density ** 2
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate([[low], frequency[inside], [high]])
    power = np.interp(grid, frequency, power)
    return float(np.sqrt(np.trapezoid(power, grid)))


def input_rms(output_rms, gain):
    """Output noise referred to the input through the comparator's gain at its trip point."""
    if not np.isfinite(gain) or gain == 0:
        raise ValueError(f"gain at the trip point is {gain}, no input noise can be referred")
    if not np.isfinite(output_rms) or output_rms < 0:
        raise ValueError(f"output noise {output_rms} is not a valid RMS")
    return float(output_rms / abs(gain))


def period_jitter(v_high, v_low, slope, ratio):
    """RMS period jitter (s) from the comparators' input noise (V rms) and the ramp.

    Noise on the VH decision ends the ramp early or late, and the discharge that follows
    moves the period by a further 1/N of it. Both effects come from the same sample, so
    they add before squaring. The VL decision moves the start of the ramp and the end of
    the discharge in the same way. slope is the charging slope in V/s, ratio is N, the
    net discharge current over the charge current.
    """
    for name, value in (("v_high", v_high), ("v_low", v_low)):
        if not np.isfinite(value) or value < 0:
            raise ValueError(f"{name} = {value} is not a valid RMS")
    if not np.isfinite(slope) or slope <= 0:
        raise ValueError(f"slope {slope} must be positive")
    if not np.isfinite(ratio) or ratio <= 0:
        raise ValueError(f"discharge ratio {ratio} must be positive")
    weight = (1 + 1 / ratio) ** 2
    return float(np.sqrt(weight * v_high ** 2 + weight * v_low ** 2) / slope)


def low_frequency_gain(frequency, output_density, input_density, flatness=0.01):
    """Gain from input to output at the lowest frequency of a .noise run.

    ngspice refers the output noise to the input through the small-signal gain, so the
    ratio of the two densities is that gain at each frequency. The gain must be flat over
    the first decade, or the lowest point is not yet the gain at DC.
    """
    frequency = np.asarray(frequency, dtype=float)
    output_density = np.asarray(output_density, dtype=float)
    input_density = np.asarray(input_density, dtype=float)
    if not (frequency.shape == output_density.shape == input_density.shape) or frequency.size < 2:
        raise ValueError("frequency and densities must be equal arrays of two points or more")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must rise")
    if not (np.all(np.isfinite(output_density)) and np.all(np.isfinite(input_density))):
        raise ValueError("the spectrum holds a non-finite value")
    if np.any(input_density <= 0) or np.any(output_density < 0):
        raise ValueError("a noise density is not positive")
    if frequency[-1] < 10 * frequency[0]:
        raise ValueError("the spectrum holds less than a decade")
    gain = output_density / input_density
    decade = float(np.interp(10 * frequency[0], frequency, gain))
    if abs(decade / gain[0] - 1) > flatness:
        raise ValueError(f"gain falls from {gain[0]:.4g} to {decade:.4g} over the first decade, "
                         f"start the noise sweep lower")
    return float(gain[0])


def comparator_rms(path):
    """Input-referred band RMS of a comparator, its gain and its output band RMS.

    The file holds onoise_spectrum and inoise_spectrum of one .noise run from the
    comparator's input source to its output, from well below the band.
    """
    data = waveform.load(path)
    frequency = data[list(data)[0]]
    for column in ("onoise_spectrum", "inoise_spectrum"):
        if column not in data:
            raise ValueError(f"{path}: no column {column}")
    gain = low_frequency_gain(frequency, data["onoise_spectrum"], data["inoise_spectrum"])
    output = band_rms(frequency, data["onoise_spectrum"])
    return input_rms(output, gain), gain, output


def generator_totals(path):
    """Integrated output noise of each generator, from ngspice's 'print all' of a noise run."""
    if not os.path.exists(path):
        raise FileNotFoundError(f"{path}: no noise generators were written")
    totals = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) == 3 and words[1] == "=" and words[0].startswith("onoise_total"):
                try:
                    totals[words[0]] = float(words[2])
                except ValueError:
                    raise ValueError(f"{path}: {words[0]} has no number") from None
    if "onoise_total" not in totals:
        raise ValueError(f"{path}: no onoise_total")
    return totals


def silent_resistors(paths, *totals):
    """Resistors (by instance path, e.g. xvtoi.xrm) that add no noise in any of the runs.

    A kit resistor shows up in ngspice as one or more r elements inside its subcircuit
    (rbody and rhead for poly, r0 for diffusion). A behavioural resistor is silent.
    """
    if not totals:
        raise ValueError("no noise runs to check")
    silent = []
    for path in paths:
        prefix = f"onoise_total_r.{path.lower()}."
        shares = [value for run in totals for name, value in run.items()
                  if name.startswith(prefix) and not name.endswith(("_thermal", "_1overf"))]
        if not shares or not max(shares) > 0:
            silent.append(path)
    return silent
