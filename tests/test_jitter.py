import os

import numpy as np
import pytest

from dighop import noise
from dighop.benches import jitter as bench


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
        noise.comparator_rms(tmp_path / "absent.txt")


def test_gain_is_the_density_ratio_at_low_frequency():
    frequency, output = flat(3e-5, low=10, high=1e10, points=181)
    assert noise.low_frequency_gain(frequency, output, output / 700) == pytest.approx(700, rel=1e-9)


def test_gain_that_falls_in_the_first_decade_fails():
    frequency, output = flat(3e-5, low=10, high=1e10, points=181)
    gain = 700 / np.sqrt(1 + (frequency / 20) ** 2)
    with pytest.raises(ValueError):
        noise.low_frequency_gain(frequency, output, output / gain)


def test_garbled_gain_spectra_fail():
    frequency, output = flat(3e-5, low=10, high=1e10, points=181)
    with pytest.raises(ValueError):
        noise.low_frequency_gain(frequency, output, np.zeros_like(output))
    with pytest.raises(ValueError):
        noise.low_frequency_gain(frequency[:-1], output, output)
    broken = output.copy()
    broken[0] = np.nan
    with pytest.raises(ValueError):
        noise.low_frequency_gain(frequency, broken, output)


def write_spectrum(path, output, gain, low=10, high=1e11, points=201):
    frequency = np.logspace(np.log10(low), np.log10(high), points)
    rows = "\n".join(f" {f:.10e} {output:.10e} {output / gain:.10e}" for f in frequency)
    path.write_text(" frequency onoise_spectrum inoise_spectrum\n" + rows + "\n")


def test_comparator_rms_refers_the_band_to_the_input(tmp_path):
    path = tmp_path / "noise_high.txt"
    write_spectrum(path, 1e-5, 1000)
    v_in, gain, output = noise.comparator_rms(path)
    assert gain == pytest.approx(1000, rel=1e-6)
    assert output == pytest.approx(1e-5 * np.sqrt(10e9 - 100e3), rel=1e-3)
    assert v_in == pytest.approx(output / 1000, rel=1e-6)


def test_comparator_rms_without_input_spectrum_fails(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" frequency onoise_spectrum\n 1e1 1e-5\n 1e11 1e-5\n")
    with pytest.raises(ValueError):
        noise.comparator_rms(path)


GENERATORS = """\
onoise_total = 1.5e-01
onoise_total.m.xhi.xm2.msky130_fd_pr__nfet_01v8 = 8.0e-02
onoise_total_r.xvtoi.xrm.rbody = 1.9e-02
onoise_total_r.xvtoi.xrm.rbody_thermal = 1.9e-02
onoise_total_r.xvtoi.xrm.rhead = 4.0e-04
onoise_total_r.xvtoi.xrt2.r0 = 0.0e+00
onoise_total_r.xvtoi.xrb1.rbody = 0.0e+00
onoise_total_r.xvtoi.xrb1.rbody_thermal = 2.0e-03
inoise_total_r.xvtoi.xrb1.rbody = 3.0e-05
"""


def test_generator_totals_reads_output_shares(tmp_path):
    path = tmp_path / "generators.txt"
    path.write_text(GENERATORS)
    totals = noise.generator_totals(path)
    assert totals["onoise_total"] == 0.15
    assert totals["onoise_total_r.xvtoi.xrm.rbody"] == 0.019
    assert not any(name.startswith("inoise") for name in totals)


def test_garbled_or_missing_generators_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        noise.generator_totals(tmp_path / "absent.txt")
    path = tmp_path / "garbled.txt"
    path.write_text("onoise_total = 1.5e-01\nonoise_total_r.xvtoi.xrm.rbody = lots\n")
    with pytest.raises(ValueError):
        noise.generator_totals(path)
    path.write_text("onoise_total_r.xvtoi.xrm.rbody = 1e-3\n")
    with pytest.raises(ValueError):
        noise.generator_totals(path)


def test_silent_resistors_in_either_order_of_runs(tmp_path):
    path = tmp_path / "generators.txt"
    path.write_text(GENERATORS)
    first = noise.generator_totals(path)
    second = dict(first)
    second["onoise_total_r.xvtoi.xrt2.r0"] = 1e-3
    paths = ["xvtoi.xrm", "xvtoi.xrt2", "xvtoi.xrb1", "xdac.xrc"]
    # xrb1's body is silent and only its thermal part is printed, xrc has no generator at all
    assert noise.silent_resistors(paths, first) == ["xvtoi.xrt2", "xvtoi.xrb1", "xdac.xrc"]
    assert noise.silent_resistors(paths, first, second) == ["xvtoi.xrb1", "xdac.xrc"]
    assert noise.silent_resistors(paths, second, first) == ["xvtoi.xrb1", "xdac.xrc"]
    with pytest.raises(ValueError):
        noise.silent_resistors(paths)


# bench

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
HEADER = "* ff_hot\n.option seed=1\n.temp 85\n.param vdd=1.98\n"


def test_deck_sets_temperature_and_code():
    text = bench.deck(HEADER, "/x/cells.spice", 9, -20, ROOT)
    assert ".temp -20\n" in text and ".temp 85" not in text
    assert ".param trim_code=9\n" in text and ".param trim_code=16" not in text
    assert text.index(".include /x/cells.spice") < text.index("Xvtoi")


def test_deck_without_one_temp_line_fails():
    with pytest.raises(ValueError):
        bench.deck("* title\n", "/x", 16, 27, ROOT)


NETLIST = """\
.subckt vtoi VDD VSS VREF
XRM VH VL VSS sky130_fd_pr__res_high_po w=0.69 l=100 ; 50 kOhm
XM1 D1 VR TAIL VSS sky130_fd_pr__nfet_01v8 W=4 L=2
XRT2 LT VH VSS sky130_fd_pr__res_generic_nd w=1 l=20
.ends vtoi
.subckt comp_hi VDD VSS SAW
XM2 a b c VSS sky130_fd_pr__nfet_01v8 W=4 L=1
.ends comp_hi
.subckt spare VDD VSS
XRS a b VSS sky130_fd_pr__res_high_po w=0.69 l=100
.ends spare
"""


def test_kit_resistors_follow_the_deck_instances():
    deck = "* title\nXvtoi vdd 0 vref vtoi\nXhi vdd 0 saw comp_hi\n* Xspare vdd 0 spare\nRref a b 10k\n"
    assert bench.kit_resistors(NETLIST, deck) == ["xvtoi.xrm", "xvtoi.xrt2"]
    assert bench.kit_resistors(NETLIST, "Xhi vdd 0 saw comp_hi\n") == []


def write_rows(path, columns, *rows):
    lines = [" " + " ".join(columns)] + [" " + " ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_trip_point_must_sit_at_the_latch_threshold(tmp_path):
    path = tmp_path / "trip_high.txt"
    columns = ["vdd", "v(saw)", "v(set)", "v(xload_high.set_n)"]
    write_rows(path, columns, [1.8, 0.984, 0.91, 0.93])
    assert bench.trip(path, "v(set)", "v(xload_high.set_n)", 1.8) == pytest.approx(0.984)
    write_rows(path, columns, [1.8, 0.984, 1.79, 0.01])
    with pytest.raises(ValueError):
        bench.trip(path, "v(set)", "v(xload_high.set_n)", 1.8)
    with pytest.raises(ValueError):
        bench.trip(path, "v(rst)", "v(xload_low.latch_q)", 1.8)


def test_charge_current_is_the_harmonic_mean_over_the_ramp(tmp_path):
    path = tmp_path / "charge.txt"
    saw = np.arange(0.25, 1.0501, 0.05)
    write_rows(path, ["v-sweep", "i(vsaw)"], *zip(saw, np.full_like(saw, 10e-6)))
    assert bench.charge_current(path, 0.3, 1.0) == pytest.approx(10e-6, rel=1e-9)
    # 12 uA below 0.65 V and 8 uA above: the ramp spends 1/12 + 1/8 per volt
    write_rows(path, ["v-sweep", "i(vsaw)"], *zip(saw, np.where(saw < 0.65, 12e-6, 8e-6)))
    assert bench.charge_current(path, 0.3, 1.0) == pytest.approx(9.6e-6, rel=0.02)
    with pytest.raises(ValueError):
        bench.charge_current(path, 0.2, 1.0)
    write_rows(path, ["v-sweep", "i(vsaw)"], *zip(saw, np.full_like(saw, -10e-6)))
    with pytest.raises(ValueError):
        bench.charge_current(path, 0.3, 1.0)


def test_capacitance_from_admittance(tmp_path):
    path = tmp_path / "saw.txt"
    frequency = np.array([0.5e6, 1e6, 1.5e6])
    write_rows(path, ["frequency", "saw_admittance"], *zip(frequency, 2 * np.pi * frequency * 5e-12))
    assert bench.capacitance(path) == pytest.approx(5e-12, rel=1e-9)
    write_rows(path, ["frequency", "saw_admittance"], *zip(frequency, np.full(3, 2 * np.pi * 1e6 * 5e-12)))
    with pytest.raises(ValueError):
        bench.capacitance(path)
    write_rows(path, ["frequency", "saw_admittance"], *zip(frequency, -2 * np.pi * frequency * 5e-12))
    with pytest.raises(ValueError):
        bench.capacitance(path)


def run_folder(folder, high, low, noisy=("xrm.rbody", "xrt2.r0")):
    """A noise run with known answers: (output density, gain) of each comparator."""
    write_rows(folder / "bias.txt", ["vdd", "v(vh)", "v(vl)", "v(nb)", "v(pb)"], [1.8, 1.0, 0.3, 0.64, 1.22])
    write_rows(folder / "trip_high.txt", ["vdd", "v(saw)", "v(set)", "v(xload_high.set_n)"], [1.8, 1.0, 0.9, 0.9])
    write_rows(folder / "trip_low.txt", ["vdd", "v(saw)", "v(rst)", "v(xload_low.latch_q)"], [1.8, 0.35, 0.9, 0.9])
    write_spectrum(folder / "noise_high.txt", *high)
    write_spectrum(folder / "noise_low.txt", *low)
    for name in ("generators_high.txt", "generators_low.txt"):
        shares = "".join(f"onoise_total_r.xvtoi.{element} = 1e-3\n" for element in noisy)
        (folder / name).write_text("onoise_total = 1e-1\n" + shares)
    saw = np.arange(0.25, 1.0501, 0.05)
    write_rows(folder / "charge.txt", ["v-sweep", "i(vsaw)"], *zip(saw, np.full_like(saw, 10e-6)))
    frequency = np.array([0.5e6, 1e6, 1.5e6])
    write_rows(folder / "saw.txt", ["frequency", "saw_admittance"], *zip(frequency, 2 * np.pi * frequency * 5e-12))


def test_figures_of_a_known_run_in_both_orders(tmp_path):
    deck = "Xvtoi vdd 0 vref vtoi\n"
    band = np.sqrt(10e9 - 100e3)
    # 0.3 mV on VH and 0.1 mV on VL at 2 mV/ns
    high = (0.3e-3 * 1000 / band, 1000)
    low = (0.1e-3 * 8000 / band, 8000)
    run_folder(tmp_path, high, low)
    results = bench.figures(tmp_path, 1.8, deck, NETLIST)
    assert results["v_h_uv"] == pytest.approx(300, rel=1e-3)
    assert results["v_l_uv"] == pytest.approx(100, rel=1e-3)
    assert results["high_gain"] == pytest.approx(1000, rel=1e-6)
    assert results["slope_mv_per_ns"] == pytest.approx(2.0, rel=1e-6)
    assert results["period_jitter_ps"] == pytest.approx(1.25 * np.hypot(0.3, 0.1) / 2.0 * 1e3, rel=1e-3)
    run_folder(tmp_path, low, high)
    swapped = bench.figures(tmp_path, 1.8, deck, NETLIST)
    assert swapped["v_h_uv"] == pytest.approx(100, rel=1e-3)
    assert swapped["v_l_uv"] == pytest.approx(300, rel=1e-3)
    assert swapped["period_jitter_ps"] == pytest.approx(results["period_jitter_ps"], rel=1e-9)


def test_a_silent_ladder_resistor_fails_the_run(tmp_path):
    run_folder(tmp_path, (1e-5, 1000), (1e-5, 1000), noisy=("xrm.rbody",))
    with pytest.raises(ValueError, match="xvtoi.xrt2"):
        bench.figures(tmp_path, 1.8, "Xvtoi vdd 0 vref vtoi\n", NETLIST)


def test_a_missing_run_file_fails(tmp_path):
    run_folder(tmp_path, (1e-5, 1000), (1e-5, 1000))
    (tmp_path / "noise_low.txt").unlink()
    with pytest.raises(FileNotFoundError):
        bench.figures(tmp_path, 1.8, "Xhi vdd 0 saw comp_hi\n", NETLIST)
