import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from dighop import spectrum

ROOT = pathlib.Path(__file__).resolve().parents[1]
CENTRE = 2.5e6
HOP_FREQUENCIES = 2.125e6 + 0.125e6 * np.arange(8)


def lc_gain(frequency):
    return 1 / abs(1 - (2 * math.pi * frequency) ** 2 * 2.2e-6 * 10e-6)


def line_db(frequency, share=1.0):
    """Switch node's fundamental at the LC output, present for a share of the record."""
    amplitude = 2 * 3.6 / math.pi * math.sin(math.pi / 3) * lc_gain(frequency)
    return 10 * math.log10(amplitude**2 / 2 * share)


def steady(frequency, periods):
    return np.arange(periods + 1) / frequency


def two_frequency(first, first_periods, second, second_periods):
    head = np.arange(first_periods) / first
    tail = first_periods / first + np.arange(second_periods + 1) / second
    return np.concatenate([head, tail])


def from_periods(periods):
    return np.concatenate([[0.0], np.cumsum(periods)])


def write_ns(path, edges, header="# CLK rising edges, ns"):
    path.write_text(header + "\n" + "\n".join(f"{time * 1e9:.6f}" for time in edges) + "\n")


# Steady clock

# A factor-of-2 slip in power or amplitude moves every reading by 3 or 6 dB against 0.1 dB
@pytest.mark.parametrize("frequency", [2.5e6, 2.2e6, 3.1e6])
def test_steady_clock_reads_its_line(frequency):
    peak, where = spectrum.peak_db(steady(frequency, 40000), CENTRE)
    assert peak == pytest.approx(line_db(frequency), abs=0.1)
    assert where == pytest.approx(frequency, abs=1e3)


def test_each_pulse_takes_its_own_period():
    # Periods alternate, so the record repeats every pair and its line near 2.49 MHz is
    # known exactly. Widths taken from the other period of the pair read 1.8 dB low.
    short, long = 1 / 3.0e6, 1 / 2.125e6
    pair = short + long
    omega = 2 * math.pi * 2 / pair
    first = 1 - np.exp(-1j * omega * short / 3)
    second = np.exp(-1j * omega * short) * (1 - np.exp(-1j * omega * long / 3))
    amplitude = 2 * 3.6 / pair * abs((first + second) / (1j * omega)) * lc_gain(2 / pair)
    expected = 10 * math.log10(amplitude**2 / 2)

    peak, where = spectrum.peak_db(from_periods(np.tile([short, long], 20000)), CENTRE)
    assert peak == pytest.approx(expected, abs=0.1)
    assert where == pytest.approx(2 / pair, abs=1e3)


# Two frequencies, one after the other

@pytest.mark.parametrize("low_first", [True, False])
def test_equal_halves_read_the_lower_line_at_half_power(low_first):
    low, high = (2.3e6, 23000), (2.9e6, 29000)
    edges = two_frequency(*low, *high) if low_first else two_frequency(*high, *low)
    peak, where = spectrum.peak_db(edges, CENTRE)
    assert peak == pytest.approx(line_db(2.3e6, 0.5), abs=0.2)
    assert where == pytest.approx(2.3e6, abs=1e3)


@pytest.mark.parametrize("low_first", [True, False])
def test_a_longer_higher_line_wins(low_first):
    low, high = (2.2e6, 4400), (2.9e6, 52200)
    edges = two_frequency(*low, *high) if low_first else two_frequency(*high, *low)
    peak, where = spectrum.peak_db(edges, CENTRE)
    assert peak == pytest.approx(line_db(2.9e6, 0.9), abs=0.2)
    assert where == pytest.approx(2.9e6, abs=1e3)


def test_reduction_of_two_halves_and_its_sign():
    fixed = steady(CENTRE, 40000)
    hopping = two_frequency(2.3e6, 23000, 2.9e6, 29000)
    expected = line_db(CENTRE) - line_db(2.3e6, 0.5)
    assert expected == pytest.approx(1.56, abs=0.01)

    result = spectrum.reduction_db(fixed, hopping)
    assert result.reduction_db == pytest.approx(expected, abs=0.2)
    assert result.centre_hz == pytest.approx(CENTRE, rel=1e-9)
    assert result.fixed_peak_db - result.hopping_peak_db == result.reduction_db

    swapped = spectrum.reduction_db(hopping, fixed)
    assert swapped.reduction_db == pytest.approx(-expected, abs=0.2)


# Uniform random hopping

def renewal_peak_db(frequencies, centre):
    """Expected peak in the RBW when every period draws one of the frequencies uniformly.

    The codes are independent, so the switch node is a renewal pulse train with no lines in
    the band, and its one-sided density is
    2 / E[T] * (E|G|^2 + 2 Re(E[G exp(jwT)] E[G]* / (1 - E[exp(jwT)]))),
    with G the spectrum of one pulse of width T / 3.
    """
    step = 100.0
    sigma = 9e3 / (2 * math.sqrt(2 * math.log(2)))
    frequency = np.arange(0.6 * centre - 6 * sigma, 1.4 * centre + 6 * sigma, step)
    omega = 2 * np.pi * frequency
    periods = 1 / np.asarray(frequencies)[:, None]
    pulse = 3.6 * (1 - np.exp(-1j * omega * periods / 3)) / (1j * omega)
    turn = np.exp(1j * omega * periods)
    cross = np.mean(pulse * turn, 0) * np.conj(np.mean(pulse, 0)) / (1 - np.mean(turn, 0))
    density = 2 * (np.mean(abs(pulse) ** 2, 0) + 2 * cross.real) / np.mean(periods)
    output = density / (1 - omega**2 * 2.2e-6 * 10e-6) ** 2

    offsets = np.arange(-6 * sigma, 6 * sigma + step, step)
    window = np.exp(-offsets**2 / (2 * sigma**2))
    power = np.convolve(output, window, mode="same") * step
    inside = (frequency >= 0.6 * centre) & (frequency <= 1.4 * centre)
    return 10 * math.log10(power[inside].max())


def test_uniform_hopping_reduction():
    # One 16 ms record has about 150 independent bins under the 9.6 kHz noise bandwidth, so
    # a reading scatters by about 0.35 dB around the expected density. Taking the peak over
    # the band lifts it, by up to about four of those. The reduction must therefore sit
    # within 1.5 dB below and 0.5 dB above the expected figure (15.4 dB).
    expected = line_db(CENTRE) - renewal_peak_db(HOP_FREQUENCIES, CENTRE)
    assert 15.0 < expected < 16.0

    codes = np.random.default_rng(7).integers(0, 8, 40000)
    hopping = from_periods(1 / HOP_FREQUENCIES[codes])
    result = spectrum.reduction_db(steady(CENTRE, 40000), hopping)
    assert expected - 1.5 < result.reduction_db < expected + 0.5
    assert HOP_FREQUENCIES[0] < result.hopping_peak_hz < HOP_FREQUENCIES[-1]


# Edge files

def test_read_edges_skips_comments_and_converts_to_seconds(tmp_path):
    path = tmp_path / "edges.txt"
    path.write_text("# fixed mode, tt\n\n0\n400.0\n  800.5 \n# end\n1200\n")
    assert np.allclose(spectrum.read_edges(path), [0, 400e-9, 800.5e-9, 1200e-9],
                       rtol=0, atol=1e-18)


@pytest.mark.parametrize("text", [
    "",
    "# no edges\n\n",
    "0\n400\n800 ns\n",
    "0\n400\nfour\n",
    "0\n400 800\n",
    "0\nnan\n",
    "0\ninf\n",
    "0\n400\n400\n800\n",
    "0\n400\n300\n800\n",
])
def test_bad_edge_files_fail(tmp_path, text):
    path = tmp_path / "edges.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        spectrum.read_edges(path)


def test_missing_edge_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        spectrum.read_edges(tmp_path / "none.txt")


@pytest.mark.parametrize("centre", [0.0, -2.5e6, math.nan, math.inf])
def test_bad_centre_fails(centre):
    with pytest.raises(ValueError):
        spectrum.peak_db(steady(CENTRE, 40000), centre)


def test_short_record_fails():
    with pytest.raises(ValueError):
        spectrum.peak_db(steady(CENTRE, 2000), CENTRE)
    with pytest.raises(ValueError):
        spectrum.peak_db(np.array([0.0]), CENTRE)
    with pytest.raises(ValueError):
        spectrum.peak_db(steady(CENTRE, 40000)[::-1], CENTRE)


# Command line

def test_command_line_prints_the_three_figures(tmp_path):
    fixed, hopping = tmp_path / "fixed.txt", tmp_path / "hopping.txt"
    write_ns(fixed, steady(CENTRE, 40000))
    write_ns(hopping, two_frequency(2.3e6, 23000, 2.9e6, 29000))
    run = subprocess.run([sys.executable, "-m", "dighop.spectrum", str(fixed), str(hopping)],
                         cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.strip().splitlines())
    assert list(figures) == ["spur_reduction_db", "fixed_peak_db", "hopping_peak_db"]
    assert float(figures["spur_reduction_db"]) == pytest.approx(
        line_db(CENTRE) - line_db(2.3e6, 0.5), abs=0.2)
    assert float(figures["fixed_peak_db"]) == pytest.approx(line_db(CENTRE), abs=0.1)
    assert float(figures["hopping_peak_db"]) == pytest.approx(line_db(2.3e6, 0.5), abs=0.2)
    assert len(figures["fixed_peak_db"].lstrip("-").replace(".", "")) == 6


def test_command_line_fails_on_a_missing_file(tmp_path):
    write_ns(tmp_path / "fixed.txt", steady(CENTRE, 40000))
    run = subprocess.run([sys.executable, "-m", "dighop.spectrum", str(tmp_path / "fixed.txt"),
                          str(tmp_path / "none.txt")],
                         cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert run.returncode != 0
    assert "none.txt" in run.stderr and run.stdout == ""
