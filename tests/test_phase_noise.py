import csv
import os
import sys

import numpy as np
import pytest

from dighop import phase_noise as pn
from dighop import trim
from dighop.benches import decks
from dighop.benches import phase_noise as bench

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import phase_noise_plot as plot_tool  # noqa: E402

F0 = 2.5e6


def grid(low=10.0, high=1e5, per_decade=20):
    decades = np.log10(high / low)
    return np.logspace(np.log10(low), np.log10(high), int(round(decades * per_decade)) + 1)


def level(frequency, s_y, offset):
    return float(np.interp(offset, frequency, pn.phase_noise_dbc(frequency, s_y, F0)))


# L(f) and the band integral

def test_white_spectrum_gives_its_phase_noise():
    frequency = grid()
    s_y = np.full_like(frequency, 1e-14)
    expected = 10 * np.log10(F0 ** 2 * 1e-14 / (2 * 1e3 ** 2))
    assert level(frequency, s_y, 1e3) == pytest.approx(expected, abs=1e-9)
    assert expected == pytest.approx(-75.051, abs=1e-3)


def test_flicker_falls_ten_db_a_decade_more_than_white():
    frequency = grid()
    white = np.full_like(frequency, 1e-14)
    flicker = 1e-11 * (1e3 / frequency)
    assert level(frequency, white, 1e4) - level(frequency, white, 1e3) == pytest.approx(-20, abs=1e-9)
    assert level(frequency, flicker, 1e4) - level(frequency, flicker, 1e3) == pytest.approx(-30, abs=1e-9)
    assert level(frequency, flicker, 1e3) == pytest.approx(level(frequency, white, 1e3) + 30, abs=1e-9)


def test_band_power_of_white_and_flicker_is_exact():
    frequency = grid()
    white = np.full_like(frequency, 1e-14)
    assert pn.band_power(frequency, white, 100, 1e5) == pytest.approx(1e-14 * (1e5 - 100), rel=1e-9)
    flicker = 1e-11 * (1e3 / frequency)
    assert pn.band_power(frequency, flicker, 100, 1e5) == pytest.approx(1e-8 * np.log(1e3), rel=1e-9)
    assert pn.rms_fractional(frequency, flicker) == pytest.approx(np.sqrt(1e-8 * np.log(1e3)), rel=1e-9)


def test_band_edges_between_grid_points():
    frequency = grid()
    white = np.full_like(frequency, 2e-14)
    assert pn.band_power(frequency, white, 150, 7e4) == pytest.approx(2e-14 * (7e4 - 150), rel=1e-9)


def test_figure_of_merit():
    expected = -80 - 20 * np.log10(2.5e6 / 1e3) + 10 * np.log10(75e-6 / 1e-3)
    assert pn.figure_of_merit(-80.0, 2.5e6, 75e-6) == pytest.approx(expected, abs=1e-9)
    assert expected == pytest.approx(-159.21, abs=1e-2)
    with pytest.raises(ValueError):
        pn.figure_of_merit(-80.0, 2.5e6, 0.0)
    with pytest.raises(ValueError):
        pn.figure_of_merit(float("nan"), 2.5e6, 75e-6)


def test_short_or_garbled_spectra_fail():
    frequency = grid()
    s_y = np.full_like(frequency, 1e-14)
    with pytest.raises(ValueError):
        pn.band_power(frequency[frequency > 200], s_y[frequency > 200], 100, 1e5)
    with pytest.raises(ValueError):
        pn.band_power(frequency[frequency < 5e4], s_y[frequency < 5e4], 100, 1e5)
    broken = s_y.copy()
    broken[7] = np.nan
    with pytest.raises(ValueError):
        pn.band_power(frequency, broken, 100, 1e5)
    with pytest.raises(ValueError):
        pn.phase_noise_dbc(frequency, broken, F0)
    with pytest.raises(ValueError):
        pn.phase_noise_dbc(frequency[::-1], s_y, F0)
    with pytest.raises(ValueError):
        pn.phase_noise_dbc(frequency, np.zeros_like(s_y), F0)


# the budget's weights

CHARGE = 10e-6
SINK = 50e-6
SWING = 0.7


def flat(value):
    return np.full_like(grid(), value)


def test_own_devices_take_their_weights():
    frequency = grid()
    result = pn.budget(frequency, {"xdac.xub_a.m": flat(1e-10)}, {"xdac.xnd.m": flat(5e-10)},
                       {}, {}, {}, CHARGE, SINK, SWING)
    # N = 4: the DAC's own devices weigh 3/4, the twin's own 1/4
    assert result.ratio == pytest.approx(4.0, rel=1e-12)
    assert result.generators["xdac.xub_a.m"][0] == pytest.approx((0.75 * 1e-5) ** 2, rel=1e-12)
    assert result.generators["xdac.xnd.m"][0] == pytest.approx((0.25 * 1e-5) ** 2, rel=1e-12)
    assert result.groups == {"xdac.xub_a.m": "charge", "xdac.xnd.m": "sink"}


def test_shared_generator_counts_once_with_weight_one():
    frequency = grid()
    # 1e-5 of each current: in amplitude 3/4 + 1/4 = 1, where a sum of powers would give 0.625
    result = pn.budget(frequency, {"xvtoi.xmn.m": flat(1e-10)}, {"xvtoi.xmn.m": flat(5e-10)},
                       {}, {}, {}, CHARGE, SINK, SWING)
    assert result.generators["xvtoi.xmn.m"][0] == pytest.approx(1e-10, rel=1e-12)
    assert result.groups["xvtoi.xmn.m"] == "shared"


def test_thresholds_and_comparators_over_the_swing():
    frequency = grid()
    result = pn.budget(frequency, {}, {}, {"xvtoi.xrm.rbody": flat(1e-6)}, {"xhi.xm2.m": flat(2e-6)},
                       {"xlo.xm5.m": flat(3e-6)}, CHARGE, SINK, SWING)
    assert result.generators["xvtoi.xrm.rbody"][0] == pytest.approx((1e-6 / SWING) ** 2, rel=1e-12)
    assert result.generators["xhi.xm2.m"][0] == pytest.approx((2e-6 / SWING) ** 2, rel=1e-12)
    assert result.generators["xlo.xm5.m"][0] == pytest.approx((3e-6 / SWING) ** 2, rel=1e-12)
    assert result.total()[0] == pytest.approx(14e-12 / SWING ** 2, rel=1e-12)
    groups = result.by_group()
    assert groups["thresholds"][0] == pytest.approx((1e-6 / SWING) ** 2, rel=1e-12)
    assert groups["comp_hi"][0] == pytest.approx((2e-6 / SWING) ** 2, rel=1e-12)
    assert groups["comp_lo"][0] == pytest.approx((3e-6 / SWING) ** 2, rel=1e-12)


def test_discharge_ratio_comes_from_the_currents():
    frequency = grid()
    result = pn.budget(frequency, {"a.b": flat(1e-10)}, {}, {}, {}, {}, CHARGE, 4 * CHARGE, SWING)
    assert result.ratio == pytest.approx(3.0, rel=1e-12)
    assert result.generators["a.b"][0] == pytest.approx((2 / 3 * 1e-5) ** 2, rel=1e-12)


def test_impossible_currents_fail():
    frequency = grid()
    for charge, sink, swing in ((CHARGE, 1.5 * CHARGE, SWING), (-CHARGE, SINK, SWING),
                                (CHARGE, float("nan"), SWING), (CHARGE, SINK, 0.0)):
        with pytest.raises(ValueError):
            pn.budget(frequency, {"a.b": flat(1e-10)}, {}, {}, {}, {}, charge, sink, swing)
    with pytest.raises(ValueError):
        pn.budget(frequency, {"a.b": flat(1e-10)[:-1]}, {}, {}, {}, {}, CHARGE, SINK, SWING)


def test_contributors_merge_copies_in_power():
    frequency = grid()
    charge = {f"xdac.xfd_{index}.msky130_fd_pr__nfet_01v8": flat(1e-10) for index in range(10)}
    result = pn.budget(frequency, charge, {}, {}, {}, {}, CHARGE, SINK, SWING)
    merged = result.by_contributor()
    assert list(merged) == ["xdac.xfd"]
    assert merged["xdac.xfd"][0][0] == pytest.approx(10 * (0.75 * 1e-5) ** 2, rel=1e-12)
    assert merged["xdac.xfd"][1] == "charge"


def test_shared_agreement_and_sign():
    frequency = grid()
    result = pn.budget(frequency, {"xvtoi.xmn.m": flat(1e-10)}, {"xvtoi.xmn.m": flat(4e-10)},
                       {}, {}, {}, CHARGE, SINK, SWING)
    assert pn.shared_agreement(result, {"xvtoi.xmn.m": flat(1e-10)}, {"xvtoi.xmn.m": flat(4e-10)},
                               CHARGE, SINK, 1e4) == pytest.approx(0.8, rel=1e-12)
    assert pn.shared_sign(10e-6, 9.9e-6, 50e-6, 49.5e-6) == pytest.approx(1.0, rel=1e-9)
    assert pn.shared_sign(10e-6, 9.9e-6, 50e-6, 49.0e-6) == pytest.approx(2.0, rel=1e-9)
    with pytest.raises(ValueError):
        pn.shared_sign(10e-6, 9.9e-6, 50e-6, 50.5e-6)
    with pytest.raises(ValueError):
        pn.shared_sign(10e-6, 10e-6, 50e-6, 49.5e-6)
    with pytest.raises(ValueError):
        pn.shared_sign(10e-6, float("nan"), 50e-6, 49.5e-6)


def test_bias_through_comparators_bound():
    frequency = grid()
    result = pn.budget(frequency, {"xvtoi.xmn.m": flat(1e-10)}, {}, {"xvtoi.xrm.rbody": flat(1e-6)},
                       {}, {}, CHARGE, SINK, SWING)
    on_current = 0.75 * 1e-5
    through = 2e-7 / SWING
    total = on_current ** 2 + (1e-6 / SWING) ** 2
    # the ladder's resistor acts through the thresholds and is counted there already
    outside = {"xvtoi.xmn.m": flat(2e-7), "xvtoi.xrm.rbody": flat(5e-7)}
    bound = pn.bias_through_comparators(result, {"xvtoi.xmn.m": flat(1e-10)}, {},
                                        {"xvtoi.xrm.rbody": flat(1e-6)}, outside, 1e4)
    assert bound == pytest.approx((2 * on_current * through + through ** 2) / total, rel=1e-9)


# ranking

def test_largest_in_both_orders():
    frequency = grid()
    values = {"xvtoi.xmn": flat(3.0), "xdac.xfd": flat(1.0), "xdac.xnd": flat(2.0), "xlo.x44": flat(0.5)}
    ranked = pn.largest(values, 1e4, frequency)
    assert [name for name, _ in ranked] == ["xvtoi.xmn", "xdac.xnd", "xdac.xfd"]
    assert [share for _, share in ranked] == pytest.approx([3 / 6.5, 2 / 6.5, 1 / 6.5], rel=1e-12)
    reverse = dict(reversed(list(values.items())))
    assert pn.largest(reverse, 1e4, frequency) == ranked
    with pytest.raises(ValueError):
        pn.largest({"a": flat(1.0)}, 1e4, frequency)
    with pytest.raises(ValueError):
        pn.largest({name: flat(0.0) for name in "abc"}, 1e4, frequency)


def test_shares_add_up():
    frequency = grid()
    shares = pn.shares({"a": flat(1.0), "b": flat(3.0)}, 1e3, frequency)
    assert shares == pytest.approx({"a": 0.25, "b": 0.75}, rel=1e-12)


# names and spectra

def test_generator_and_contributor_names():
    assert pn.generator_name("onoise.m.xdac.xub_a.msky130_fd_pr__pfet_01v8") == \
        "xdac.xub_a.msky130_fd_pr__pfet_01v8"
    assert pn.generator_name("onoise_r.xvtoi.xrvi.rbody") == "xvtoi.xrvi.rbody"
    assert pn.generator_name("onoise_rtrim4") == "rtrim4"
    assert pn.contributor("xdac.xub_a.msky130_fd_pr__pfet_01v8") == "xdac.xub"
    assert pn.contributor("xdac.xfd_7.msky130_fd_pr__nfet_01v8") == "xdac.xfd"
    assert pn.contributor("xvtoi.xrvi.rbody") == "xvtoi.xrvi"
    assert pn.contributor("xload_high.xrun.x5.m") == "xload_high.xrun"
    assert pn.contributor("rtrim4") == "rtrim4"
    with pytest.raises(ValueError):
        pn.generator_name("inoise_spectrum")


def noise_columns(frequency, generators, gain=1.0):
    """Columns of a wrdata of a .noise run's spectral plot, each generator split into two parts."""
    data = {"frequency": frequency}
    for name, (kind, density) in generators.items():
        if kind == "m":
            vector = f"onoise.m.{name}"
            parts = {f"{vector}.1overf": density * 0.8, f"{vector}.id": density * 0.6}
        else:
            vector = f"onoise_{kind}.{name}" if kind else f"onoise_{name}"
            parts = {f"{vector}_1overf": density * 0.6, f"{vector}_thermal": density * 0.8}
        data[vector] = density
        data.update(parts)
    total = np.sqrt(sum(density ** 2 for _, density in generators.values()))
    data["onoise_spectrum"] = total
    data["inoise_spectrum"] = total / gain
    return data


def test_spectra_keep_totals_and_drop_parts():
    frequency = grid()
    data = noise_columns(frequency, {"xdac.xub_a.msky130_fd_pr__pfet_01v8": ("m", flat(3e-11)),
                                     "xvtoi.xrvi.rbody": ("r", flat(4e-11)), "rtrim4": ("", flat(1e-12))})
    found, generators, output, given = pn.spectra(data)
    assert sorted(generators) == ["rtrim4", "xdac.xub_a.msky130_fd_pr__pfet_01v8", "xvtoi.xrvi.rbody"]
    assert generators["xvtoi.xrvi.rbody"][0] == 4e-11
    assert output[0] == pytest.approx(np.sqrt(25e-22 + 1e-24), rel=1e-12)
    assert np.array_equal(found, frequency)


def test_garbled_spectra_fail():
    frequency = grid()
    good = noise_columns(frequency, {"xvtoi.xrvi.rbody": ("r", flat(4e-11)), "xvtoi.xmn.m": ("m", flat(1e-11))})
    for column in ("onoise_spectrum", "inoise_spectrum"):
        broken = dict(good)
        del broken[column]
        with pytest.raises(ValueError):
            pn.spectra(broken)
    broken = {name: values.copy() for name, values in good.items()}
    broken["onoise_r.xvtoi.xrvi.rbody"][3] = np.nan
    with pytest.raises(ValueError):
        pn.spectra(broken)
    # a generator missing, so the rest fall short of the output spectrum
    broken = {name: values for name, values in good.items() if not name.startswith("onoise.m.xvtoi.xmn.m")}
    with pytest.raises(ValueError):
        pn.spectra(broken)
    # grids that leave out 10 Hz or 100 kHz
    for low, high in ((100, 1e5), (10, 5e4)):
        short = noise_columns(grid(low, high), {"xvtoi.xrvi.rbody": ("r", np.full_like(grid(low, high), 4e-11))})
        with pytest.raises(ValueError):
            pn.spectra(short)
    with pytest.raises(ValueError):
        pn.spectra({"frequency": frequency})


def write_wrdata(path, data):
    names = list(data)
    rows = zip(*(data[name] for name in names))
    path.write_text(" ".join(names) + "\n" + "".join(" ".join(f"{value:.10e}" for value in row) + "\n"
                                                     for row in rows))


def test_load_and_write_totals_round_trip(tmp_path):
    frequency = grid()
    data = noise_columns(frequency, {"xvtoi.xmn.msky130_fd_pr__nfet_01v8": ("m", flat(3e-11)),
                                     "xvtoi.xrvi.rbody": ("r", flat(4e-11))}, gain=20.0)
    write_wrdata(tmp_path / "run_noise.txt", data)
    found, generators, output, given = pn.load_spectra(tmp_path / "run_noise.txt")
    pn.write_totals(tmp_path / "run_generators.txt", found, generators, output, given)
    again, totals, output_again, given_again = pn.load_spectra(tmp_path / "run_generators.txt")
    assert sorted(totals) == sorted(generators)
    assert totals["xvtoi.xrvi.rbody"] == pytest.approx(generators["xvtoi.xrvi.rbody"], rel=1e-9)
    assert pn.gain(output_again, given_again) == pytest.approx(np.full_like(frequency, 20.0), rel=1e-9)
    with pytest.raises(FileNotFoundError):
        pn.load_spectra(tmp_path / "absent.txt")
    (tmp_path / "short.txt").write_text("frequency onoise_spectrum inoise_spectrum\n10 1e-9\n")
    with pytest.raises(ValueError):
        pn.load_spectra(tmp_path / "short.txt")


def test_grids_of_runs_must_agree():
    frequency = grid()
    assert np.array_equal(pn.same_grid(frequency, frequency.copy()), frequency)
    with pytest.raises(ValueError):
        pn.same_grid(frequency, grid(per_decade=10))
    with pytest.raises(ValueError):
        pn.same_grid(frequency, frequency * 1.01)


def test_gain_refers_to_the_input():
    frequency = grid()
    gain = pn.gain(flat(1e-6), flat(2e-9))
    assert gain == pytest.approx(np.full_like(frequency, 500.0), rel=1e-12)
    referred = pn.referred({"xhi.xm2.m": flat(1e-6)}, gain)
    assert referred["xhi.xm2.m"] == pytest.approx(flat(2e-9), rel=1e-12)
    with pytest.raises(ValueError):
        pn.gain(flat(1e-6), flat(0.0))
    with pytest.raises(ValueError):
        pn.referred({"a": flat(1.0)}, np.full_like(frequency, np.nan))
    assert list(pn.under({"xhi.xm2.m": 1, "xlo.xm5.m": 2, "xvtoi.xmn.m": 3}, ["XHI", "xlo"])) == \
        ["xhi.xm2.m", "xlo.xm5.m"]


# resistor check

def test_white_resistor_reads_4ktr():
    frequency = grid()
    resistance = 600e3
    density = np.sqrt(4 * pn.BOLTZMANN * 300.15 * resistance) * np.ones_like(frequency)
    ratio, rise = pn.resistor_check(frequency, density, resistance, 27.0)
    assert ratio == pytest.approx(1.0, rel=1e-9)
    assert rise == pytest.approx(0.0, abs=1e-9)
    # the same density read at 85 C is short of 4kTR
    assert pn.resistor_check(frequency, density, resistance, 85.0)[0] == pytest.approx(300.15 / 358.15, rel=1e-9)
    # twice the resistance that made it
    assert pn.resistor_check(frequency, density, 2 * resistance, 27.0)[0] == pytest.approx(0.5, rel=1e-9)


def test_resistor_with_flicker_rises():
    frequency = grid()
    resistance = 600e3
    thermal = 4 * pn.BOLTZMANN * 300.15 * resistance
    density = np.sqrt(thermal * (1 + 1e3 / frequency))
    ratio, rise = pn.resistor_check(frequency, density, resistance, 27.0)
    assert ratio == pytest.approx(2.0, rel=1e-9)
    assert rise == pytest.approx(101 / 2 - 1, rel=1e-9)
    with pytest.raises(ValueError):
        pn.resistor_check(frequency, density, 0.0, 27.0)


# bench

HEADER = "* ss_cold\n.option seed=1\n.temp -20\n.param vdd=1.62\n"


def test_deck_sets_temperature_and_code():
    text = decks.at_code(HEADER, "/x/cells.spice", bench.TEMPLATE, 31, 85, ROOT)
    assert ".temp 85\n" in text and ".temp -20" not in text
    assert ".param trim_code=31\n" in text and ".param trim_code=16" not in text
    assert text.index(".include /x/cells.spice") < text.index("Xvtoi")
    assert text.count("\nnoise v(") == len(bench.RUNS)
    resistors = bench.resistor_deck(HEADER, ROOT)
    assert resistors.startswith(HEADER) and "sky130_fd_pr__res_high_po" in resistors


def test_f0_is_the_trimmed_code_measured_or_predicted():
    measured = trim.Trim(15, False, {16: 2.5553, 15: 2.5119})
    assert bench.fixed_mhz(measured) == 2.5119
    neighbour = trim.Trim(14, False, {16: 2.5553, 15: 2.5119})
    assert bench.fixed_mhz(neighbour) == pytest.approx(trim.predicted_mhz(2.5119, 15, 14), rel=1e-12)
    assert bench.fixed_mhz(neighbour) < 2.5119


def test_silent_resistors():
    runs = ({"xvtoi.xrvi.rbody": flat(1e-8), "xvtoi.xrm.rbody": flat(0.0)}, {"xvtoi.xrm.rhead": flat(1e-9)})
    assert bench.silent_resistors(["xvtoi.xrvi", "xvtoi.xrm", "xdac.xrc"], *runs) == ["xdac.xrc"]
    assert bench.silent_resistors(["xvtoi.xrm"], runs[0]) == ["xvtoi.xrm"]


# A whole deck's outputs, white and flat, with N = 4 and one generator of each kind
NETLIST = """\
.subckt vtoi VDD VSS VREF EN NB PB VH VL VLH
XRM VH VL VSS sky130_fd_pr__res_high_po w=0.69 l=1482.9
XMN NB NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
.ends vtoi
"""
DECK = "Xvtoi vdd 0 vref en nb pb vh vl vlh vtoi\n"
VDD = 1.8


def write_op(path, columns):
    path.write_text(" ".join(["vdd"] + list(columns)) + "\n"
                    + " ".join(f"{value:.10e}" for value in [VDD] + list(columns.values())) + "\n")


def write_run(folder, **runs):
    frequency = grid()
    write_op(folder / "charge_op.txt", {"v(saw)": 0.65, "v(vh)": 1.0, "v(vl)": 0.3, "i(vsaw)": CHARGE,
                                         "i(vdd)": -40e-6})
    write_op(folder / "sink_op.txt", {"v(saw)": 0.65, "v(dis)": VDD, "v(hold)": VDD, "i(vsaw)": -SINK})
    write_op(folder / "charge_pulled.txt", {"v(saw)": 0.65, "v(nb)": 0.6, "i(vsaw)": 0.99 * CHARGE})
    write_op(folder / "sink_pulled.txt", {"v(saw)": 0.65, "v(nb)": 0.6, "i(vsaw)": -0.99 * SINK})
    write_op(folder / "trip_high.txt", {"v(saw)": 1.001, "v(set)": 0.90, "v(xload_high.set_n)": 0.91})
    write_op(folder / "trip_low.txt", {"v(saw)": 0.33, "v(rst)": 0.90, "v(xload_low.latch_q)": 0.92})
    shapes = {
        "charge": {"xvtoi.xmn.msky130_fd_pr__nfet_01v8": ("m", flat(1e-10))},
        "sink": {"xvtoi.xmn.msky130_fd_pr__nfet_01v8": ("m", flat(5e-10)),
                 "xdac.xnd.msky130_fd_pr__nfet_01v8": ("m", flat(1e-9))},
        "ladder": {"xvtoi.xrm.rbody": ("r", flat(7e-7))},
        "high": {"xhi.xm2.msky130_fd_pr__nfet_01v8": ("m", flat(500 * 1.4e-6)),
                 "xvtoi.xrm.rbody": ("r", flat(500 * 7e-7))},
        "low": {"xlo.xm5.msky130_fd_pr__nfet_01v8": ("m", flat(1e4 * 7e-7))},
    }
    gains = {"high": 500.0, "low": 1e4}
    shapes.update(runs)
    for name, generators in shapes.items():
        write_wrdata(folder / f"{name}_noise.txt", noise_columns(frequency, generators, gains.get(name, 1.0)))


def test_bench_figures_from_a_known_run(tmp_path):
    write_run(tmp_path)
    found, ranking, groups = bench.figures(str(tmp_path), VDD, F0, DECK, NETLIST)

    # y per root hertz: shared 1e-5, twin's own 1e-9/50e-6/4 = 5e-6, ladder 1e-6, comp_hi 2e-6, comp_lo 1e-6
    expected = 1e-10 + 25e-12 + 1e-12 + 4e-12 + 1e-12
    assert found["discharge_ratio"] == pytest.approx(4.0, rel=1e-9)
    assert found["l_1khz_dbc"] == pytest.approx(10 * np.log10(F0 ** 2 * expected / 2e6), abs=1e-6)
    assert found["l_10khz_dbc"] == pytest.approx(found["l_1khz_dbc"] - 20, abs=1e-6)
    assert found["fractional_rms_ppm"] == pytest.approx(np.sqrt(expected * (1e5 - 100)) * 1e6, rel=1e-6)
    assert found["share_shared_10khz"] == pytest.approx(1e-10 / expected, rel=1e-6)
    assert found["share_sink_10khz"] == pytest.approx(25e-12 / expected, rel=1e-6)
    assert found["share_comp_hi_1khz"] == pytest.approx(4e-12 / expected, rel=1e-6)
    assert found["share_thresholds_100khz"] == pytest.approx(1e-12 / expected, rel=1e-6)
    assert found["power_uw"] == pytest.approx(72.0, rel=1e-9)
    assert found["fom_1khz_db"] == pytest.approx(
        found["l_1khz_dbc"] - 20 * np.log10(F0 / 1e3) + 10 * np.log10(72e-6 / 1e-3), abs=1e-9)
    assert found["shared_sign_check"] == pytest.approx(1.0, rel=1e-6)
    assert found["high_gain"] == pytest.approx(500, rel=1e-9)
    assert [name for name, _ in ranking] == ["xvtoi.xmn", "xdac.xnd", "xhi.xm2"]
    assert groups["xvtoi.xmn"] == "shared" and groups["xdac.xnd"] == "sink"

    # the ladder's resistor reaches comp_hi through VH and is counted once, in the ladder's term
    assert found["share_comp_hi_10khz"] == pytest.approx(4e-12 / expected, rel=1e-6)

    with open(tmp_path / bench.SPECTRUM_FILE) as handle:
        rows = list(csv.DictReader(handle))
    assert float(rows[0]["s_y_per_hz"]) == pytest.approx(expected, rel=1e-5)
    with open(tmp_path / bench.CONTRIBUTOR_FILE) as handle:
        devices = list(csv.DictReader(handle))
    assert devices[0]["device"] == "xvtoi.xmn"
    assert not list(tmp_path.glob("*_noise.txt"))
    assert len(list(tmp_path.glob("*_generators.txt"))) == 5


def test_bench_fails_on_a_missing_or_garbled_run(tmp_path):
    write_run(tmp_path)
    os.remove(tmp_path / "sink_pulled.txt")
    with pytest.raises(FileNotFoundError):
        bench.figures(str(tmp_path), VDD, F0, DECK, NETLIST)

    write_run(tmp_path)
    os.remove(tmp_path / "low_noise.txt")
    with pytest.raises(FileNotFoundError):
        bench.figures(str(tmp_path), VDD, F0, DECK, NETLIST)

    write_run(tmp_path, ladder={"xvtoi.xrm.rbody": ("r", np.where(grid() > 1e3, np.nan, 7e-7))})
    with pytest.raises(ValueError):
        bench.figures(str(tmp_path), VDD, F0, DECK, NETLIST)

    # a silent ladder resistor
    write_run(tmp_path, ladder={"xvtoi.xmn.msky130_fd_pr__nfet_01v8": ("m", flat(1e-7))},
              high={"xhi.xm2.msky130_fd_pr__nfet_01v8": ("m", flat(700e-6))})
    with pytest.raises(ValueError):
        bench.figures(str(tmp_path), VDD, F0, DECK, NETLIST)


def test_bench_fails_when_the_sink_is_not_on(tmp_path):
    write_run(tmp_path)
    write_op(tmp_path / "sink_op.txt", {"v(saw)": 0.65, "v(dis)": 0.0, "v(hold)": VDD, "i(vsaw)": -SINK})
    with pytest.raises(ValueError):
        bench.figures(str(tmp_path), VDD, F0, DECK, NETLIST)
    write_run(tmp_path)
    write_op(tmp_path / "sink_op.txt", {"v(saw)": 0.65, "v(dis)": VDD, "v(hold)": VDD, "i(vsaw)": SINK})
    with pytest.raises(ValueError):
        bench.figures(str(tmp_path), VDD, F0, DECK, NETLIST)


# plot and tables from run folders


def write_corner(output, corner, level_1khz=-40.0, figures=None):
    folder = output / "spec" / "phase_noise" / corner
    (folder / "noise").mkdir(parents=True)
    printed = {name: 1.0 for name, _, _ in plot_tool.FIGURES}
    printed.update({f"share_{group}_{offset}": 1 / 6 for group in pn.GROUPS for offset in plot_tool.OFFSETS})
    printed["l_1khz_dbc"] = level_1khz
    printed.update(figures or {})
    (folder / "command.log").write_text("note: an estimate\n" + "".join(
        f"{name} = {value}\n" for name, value in printed.items()))
    frequency = grid()
    rows = [f"{f:.6g},1e-10,{level_1khz - 30 * np.log10(f / 1e3):.4f}" for f in frequency]
    (folder / "noise" / "phase_noise.csv").write_text("frequency_hz,s_y_per_hz,l_dbc_per_hz\n" + "\n".join(rows) + "\n")
    (folder / "noise" / "contributors.csv").write_text(
        "device,group,share_1khz,share_10khz,share_100khz\n"
        "xvtoi.xmn,shared,0.7,0.6,0.5\nxdac.xnd,sink,0.1,0.2,0.3\n")
    return folder


def test_tool_writes_tables_and_plot(tmp_path):
    first, second = tmp_path / "pn_tt", tmp_path / "pn_corners"
    write_corner(first, "tt", -36.4)
    write_corner(second, "ss_cold", -35.0)
    write_corner(second, "ff_hot", -38.0)
    out = tmp_path / "doc"
    plot_tool.main([str(first), str(second), "--run", "three signoff sim runs", "--out", str(out)])
    text = (out / "phase_noise_table.rst").read_text()
    assert text.startswith(".. Generated by tools/phase_noise_plot.py from three signoff sim runs")
    assert "-36.4" in text and "-35.0" in text and "-38.0" in text
    assert "xvtoi.xmn" in text and "60.0" in text
    assert (out / "img" / "phase_noise.png").stat().st_size > 0


def test_tool_fails_on_missing_double_or_garbled_corners(tmp_path):
    output = tmp_path / "run"
    write_corner(output, "tt")
    write_corner(output, "ss_cold")
    with pytest.raises(FileNotFoundError):
        plot_tool.corner_folders([str(output)])
    write_corner(output, "ff_hot")
    assert sorted(plot_tool.corner_folders([str(output)])) == sorted(plot_tool.CORNERS)
    with pytest.raises(ValueError):
        plot_tool.corner_folders([str(output), str(output)])
    with pytest.raises(FileNotFoundError):
        plot_tool.corner_folders([str(tmp_path / "elsewhere")])

    folder = output / "spec" / "phase_noise" / "tt"
    log = (folder / "command.log").read_text()
    (folder / "command.log").write_text(log.replace("fom_1khz_db", "fom"))
    with pytest.raises(ValueError):
        plot_tool.printed(str(folder))
    (folder / "noise" / "phase_noise.csv").write_text("frequency_hz,l_dbc_per_hz\n10,nan\n1e5,-90\n")
    with pytest.raises(ValueError):
        plot_tool.spectrum(str(folder))
    (folder / "noise" / "phase_noise.csv").write_text("frequency_hz,l_dbc_per_hz\n100,-20\n1e5,-90\n")
    with pytest.raises(ValueError):
        plot_tool.spectrum(str(folder))
    os.remove(folder / "noise" / "contributors.csv")
    with pytest.raises(FileNotFoundError):
        plot_tool.devices(str(folder))
