"""Spur of the clock at the buck converter's output, in a 9 kHz resolution bandwidth."""
import argparse
import dataclasses
import math
import sys

import numpy as np

SWING = 3.6
DUTY = 1 / 3
INDUCTANCE = 2.2e-6
CAPACITANCE = 10e-6
RBW = 9e3
BAND = (0.6, 1.4)
MIN_SAMPLE_RATE = 200e6
# Samples per period of the band's top frequency, against aliased harmonics
OVERSAMPLING = 50

# Gaussian RBW shape, -3 dB full width of RBW
SIGMA = RBW / (2 * math.sqrt(2 * math.log(2)))
KERNEL_SIGMAS = 6
# Keeps one measurement under about 1 GB
MAX_SAMPLES = 2**24


def read_edges(path):
    """CLK rising-edge times in seconds from a model's edge file (one time in ns a line)."""
    times = []
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            fields = text.split()
            if len(fields) != 1:
                raise ValueError(f"{path}:{number}: expected one time in ns, got '{text}'")
            try:
                value = float(fields[0])
            except ValueError:
                raise ValueError(f"{path}:{number}: '{text}' is not a number") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}:{number}: time '{text}' is not finite")
            times.append(value)
    if not times:
        raise ValueError(f"{path}: no edge times")
    edges = np.array(times) * 1e-9
    check_edges(edges, path)
    return edges


def check_edges(edges, name="edges"):
    if edges.ndim != 1 or edges.size == 0:
        raise ValueError(f"{name}: expected a non-empty list of edge times")
    if not np.all(np.isfinite(edges)):
        raise ValueError(f"{name}: edge times must be finite")
    steps = np.diff(edges)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0)) + 1
        raise ValueError(f"{name}: edge {index} at {edges[index]:.9g} s does not follow "
                         f"{edges[index - 1]:.9g} s")


def sample_count(duration, rate):
    """Smallest 5-smooth count of at least duration * rate, so the FFT stays fast."""
    least = math.ceil(duration * rate)
    best = None
    power2 = 1
    while power2 < 2 * least:
        power3 = power2
        while power3 < 2 * least:
            count = power3
            while count < least:
                count *= 5
            if best is None or count < best:
                best = count
            power3 *= 3
        power2 *= 2
    return best


def switch_node(edges, count):
    """Switch node box-averaged over count equal bins spanning the record."""
    start = edges[:-1] - edges[0]
    stop = start + DUTY * np.diff(edges)
    duration = edges[-1] - edges[0]

    # Integral of the node, linear between pulse edges
    corners = np.empty(2 * start.size + 1)
    corners[0:-1:2] = start
    corners[1:-1:2] = stop
    corners[-1] = duration
    widths = SWING * (stop - start)
    area = np.zeros_like(corners)
    area[1:-1:2] = widths
    area = np.cumsum(area)

    grid = np.linspace(0.0, duration, count + 1)
    integral = np.interp(grid, corners, area)
    return np.diff(integral) * (count / duration)


def lc_transfer(frequency):
    # Unloaded second-order LC, no load or damping resistance
    return 1 / (1 - (2 * np.pi * frequency) ** 2 * INDUCTANCE * CAPACITANCE)


def rbw_power(edges, centre_hz):
    """Centre frequencies (Hz) and output power (V^2) in the RBW at each, across the band."""
    edges = np.asarray(edges, dtype=float)
    check_edges(edges)
    if not (math.isfinite(centre_hz) and centre_hz > 0):
        raise ValueError(f"centre frequency {centre_hz} Hz must be positive and finite")
    duration = edges[-1] - edges[0] if edges.size > 1 else 0.0
    if duration < 10 / RBW:
        raise ValueError(f"record of {duration * 1e3:.4g} ms is shorter than 10 / RBW "
                         f"({10 / RBW * 1e3:.4g} ms)")
    rate = max(MIN_SAMPLE_RATE, OVERSAMPLING * BAND[1] * centre_hz)
    count = sample_count(duration, rate)
    if count > MAX_SAMPLES:
        raise ValueError(f"record of {duration * 1e3:.4g} ms needs {count} samples, "
                         f"more than {MAX_SAMPLES}")
    rate = count / duration

    spectrum = np.fft.rfft(switch_node(edges, count))
    step = 1 / duration
    reach = KERNEL_SIGMAS * SIGMA
    low = max(1, math.floor((BAND[0] * centre_hz - reach) / step))
    high = min(math.ceil((BAND[1] * centre_hz + reach) / step) + 1, spectrum.size)
    bins = np.arange(low, high)
    frequency = bins * step

    # Divide out the box average so the line reads as in continuous time. Filtering in the
    # DFT gives the LC's periodic steady state, which we want because the unloaded LC would
    # otherwise ring at 34 kHz for ever after the first pulse.
    hold = np.sinc(frequency / rate)
    power = 2 * np.abs(spectrum[bins] * lc_transfer(frequency) / hold) ** 2 / count**2

    offsets = np.arange(-math.floor(reach / step), math.floor(reach / step) + 1) * step
    kernel = np.exp(-offsets**2 / (2 * SIGMA**2))
    weighted = np.convolve(power, kernel, mode="same")

    inside = (frequency >= BAND[0] * centre_hz) & (frequency <= BAND[1] * centre_hz)
    return frequency[inside], weighted[inside]


def peak_db(edges, centre_hz):
    """Peak output power in the RBW within 0.6 to 1.4 of the centre, as (dBV^2, Hz)."""
    frequency, power = rbw_power(edges, centre_hz)
    index = int(np.argmax(power))
    return 10 * math.log10(power[index]), float(frequency[index])


def mean_frequency(edges):
    edges = np.asarray(edges, dtype=float)
    check_edges(edges)
    if edges.size < 2:
        raise ValueError("a record needs at least two edges for a frequency")
    return float((edges.size - 1) / (edges[-1] - edges[0]))


@dataclasses.dataclass
class Reduction:
    reduction_db: float
    fixed_peak_db: float
    fixed_peak_hz: float
    hopping_peak_db: float
    hopping_peak_hz: float
    centre_hz: float


def reduction_db(fixed_edges, hopping_edges):
    """Fixed-mode peak over hopping-mode peak, centred on the fixed record's mean frequency."""
    centre = mean_frequency(fixed_edges)
    fixed, fixed_hz = peak_db(fixed_edges, centre)
    hopping, hopping_hz = peak_db(hopping_edges, centre)
    return Reduction(fixed - hopping, fixed, fixed_hz, hopping, hopping_hz, centre)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("fixed", help="CLK rising edges in fixed mode, ns")
    parser.add_argument("hopping", help="CLK rising edges in hopping mode, ns")
    args = parser.parse_args(argv)
    try:
        result = reduction_db(read_edges(args.fixed), read_edges(args.hopping))
    except (OSError, ValueError) as error:
        sys.exit(f"spectrum: {error}")
    print(f"spur_reduction_db = {result.reduction_db:.6g}")
    print(f"fixed_peak_db = {result.fixed_peak_db:.6g}")
    print(f"hopping_peak_db = {result.hopping_peak_db:.6g}")


if __name__ == "__main__":
    main()
