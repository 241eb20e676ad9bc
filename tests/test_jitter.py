import numpy as np
import pytest

from dighop import noise


def flat(density, low=1e3, high=1e11, points=2001):
    frequency = np.logspace(np.log10(low), np.log10(high), points)
    return frequency, np.full_like(frequency, density)


def test_flat_density_gives_its_band_rms():
    frequency, density = flat(1e-6)
    # 1 uV/sqrt(Hz) over 100 kHz to 10 GHz
    expected = 1e-6 * np.sqrt(10e9 - 100e3)
    assert noise.band_rms(frequency, density) == pytest.approx(expected, rel=1e-3)


def test_band_edges_are_kept():
    frequency, density = flat(1e-6)
    narrow = noise.band_rms(frequency, density, 1e6, 4e6)
    assert narrow == pytest.approx(1e-6 * np.sqrt(3e6), rel=2e-3)


def test_gain_refers_output_to_input():
    frequency, density = flat(2e-6)
    output = noise.band_rms(frequency, density)
    assert noise.input_rms(output, 40.0) == pytest.approx(output / 40, rel=1e-12)
    assert noise.input_rms(output, -40.0) == pytest.approx(output / 40, rel=1e-12)


def test_known_jitter():
    # 0.2 mV on each threshold, 1.94 mV/ns, N = 4: 1.25 * sqrt(2) * 0.2 / 1.94 ns
    sigma = noise.period_jitter(0.2e-3, 0.2e-3, 1.94e6, 4)
    assert sigma == pytest.approx(182.25e-12, rel=1e-3)


def test_unequal_thresholds_in_both_orders():
    # Weighting VH by 1 + 1/N^2 would give 288.9 ps here, and a plain sum 255.8 ps.
    expected = 1.25 * np.hypot(0.3e-3, 0.1e-3) / 1.94e6
    assert noise.period_jitter(0.3e-3, 0.1e-3, 1.94e6, 4) == pytest.approx(expected, rel=1e-9)
    assert noise.period_jitter(0.1e-3, 0.3e-3, 1.94e6, 4) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(203.8e-12, rel=1e-3)


def test_discharge_ratio_enters_both_terms():
    assert noise.period_jitter(0.3e-3, 0.0, 1e6, 2) == pytest.approx(1.5 * 0.3e-9, rel=1e-9)
    assert noise.period_jitter(0.0, 0.3e-3, 1e6, 2) == pytest.approx(1.5 * 0.3e-9, rel=1e-9)


def test_a_spectrum_short_of_the_band_fails():
    frequency, density = flat(1e-6, low=1e3, high=5e4, points=50)
    with pytest.raises(ValueError):
        noise.band_rms(frequency, density)


def test_garbled_spectra_fail():
    frequency, density = flat(1e-6)
    with pytest.raises(ValueError):
        noise.band_rms(frequency[::-1], density)
    density[10] = np.nan
    with pytest.raises(ValueError):
        noise.band_rms(frequency, density)
    with pytest.raises(ValueError):
        noise.band_rms(frequency[:-1], density)


def test_zero_gain_or_slope_fails():
    with pytest.raises(ValueError):
        noise.input_rms(1e-3, 0.0)
    with pytest.raises(ValueError):
        noise.input_rms(1e-3, float("nan"))
    with pytest.raises(ValueError):
        noise.period_jitter(1e-4, 1e-4, 0.0, 4)
    with pytest.raises(ValueError):
        noise.period_jitter(float("nan"), 1e-4, 1e6, 4)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        noise.spectrum_rms(tmp_path / "absent.txt", "onoise_spectrum")


def test_missing_column_fails(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("frequency other\n1e5 1e-6\n1e6 1e-6\n")
    with pytest.raises(ValueError):
        noise.spectrum_rms(path, "onoise_spectrum")
