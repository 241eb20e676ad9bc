import os

import numpy as np
import pytest

from dighop import model, waveform
from dighop.benches import model as model_bench

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


# block figures

def ramp(slope, low=0.2, high=1.0, step=0.1e-9):
    time = np.arange(0, (high - low) / slope + 50e-9, step)
    return time, np.clip(low + slope * (time - 20e-9), low, high)


def test_window_and_charge_of_a_known_ramp():
    time, voltage = ramp(2e6)
    start, stop = model.window(time, voltage, 0.32, 0.92, +1)
    assert stop - start == pytest.approx(0.6 / 2e6, rel=1e-6)
    assert model.charge(time, np.full(time.size, 3e-6), start, stop) == pytest.approx(
        3e-6 * 0.3e-6, rel=1e-6)


def test_window_falling_is_not_rising():
    time, voltage = ramp(2e6)
    with pytest.raises(ValueError):
        model.window(time, voltage, 0.32, 0.92, -1)
    with pytest.raises(ValueError):
        model.window(time, voltage, 0.92, 0.32, +1)


def test_charge_outside_the_run_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError):
        model.charge(time, np.ones(11), 0.5e-6, 2e-6)


@pytest.mark.parametrize("capacitance, current", [(5e-12, 10e-6), (3.3e-12, 7e-6)])
def test_two_slopes_recover_capacitance_and_current(capacitance, current):
    span = 0.6
    charges = [capacitance * span - current * span / slope for slope in (2e6, 1e6)]
    found = model.two_slopes(charges[0], 2e6, charges[1], 1e6, span)
    assert found == pytest.approx((capacitance, current), rel=1e-9)


def test_two_slopes_in_the_wrong_order_fail():
    with pytest.raises(ValueError):
        model.two_slopes(0.0, 1e6, 0.0, 2e6, 0.6)


def test_trip_delays_rising_and_falling():
    time = np.arange(0, 400e-9, 0.05e-9)
    saw = np.interp(time, [0, 100e-9, 200e-9, 300e-9], [0.2, 1.1, 1.1, 0.2])
    vh_at = 100e-9 * (1.0 - 0.2) / 0.9
    vl_at = 200e-9 + 100e-9 * (1.1 - 0.3) / 0.9
    dis = np.where((time > vh_at + 7e-9) & (time < vl_at + 2e-9), 1.8, 0.0)
    high = model.trip_delays(time, saw, dis, 1.0, 1.8, +1)
    low = model.trip_delays(time, saw, dis, 0.3, 1.8, -1)
    assert [delay for _, delay in high] == [pytest.approx(7e-9, abs=0.1e-9)]
    assert [delay for _, delay in low] == [pytest.approx(2e-9, abs=0.1e-9)]


def test_discharge_current_from_the_source_charge():
    # SAW falls 0.6 V in 100 ns on 5 pF while the net sink draws 40 uA, so the source
    # delivers C dV/dt + 40 uA
    time = np.arange(0, 300e-9, 0.1e-9)
    falling = (time > 100e-9) & (time < 200e-9)
    saw = np.interp(time, [0, 100e-9, 200e-9, 300e-9], [0.9, 0.9, 0.3, 0.3])
    dis = np.where(falling, 1.8, 0.0)
    into = np.where(falling, 5e-12 * -0.6 / 100e-9 + 40e-6, 0.0)
    found = model.discharge_currents(time, saw, into, dis, 5e-12, 1.8)
    assert len(found) == 1
    assert found[0][1] == pytest.approx(40e-6, rel=0.01)
    assert model.discharge_currents(time, saw, into, dis, 10e-12, 1.8)[0][1] > 60e-6


# model records

def test_worst_error_is_the_largest_in_size_in_both_orders():
    transistors = {0: 400e-9, 1: 300e-9}
    worst, code, _ = model.worst_error_pct({0: 404e-9, 1: 297e-9}, transistors)
    assert (worst, code) == (pytest.approx(1.0), 0)
    worst, code, _ = model.worst_error_pct({0: 402e-9, 1: 294e-9}, transistors)
    assert (worst, code) == (pytest.approx(-2.0), 1)
    with pytest.raises(ValueError):
        model.worst_error_pct({0: 400e-9}, transistors)


def test_code_means():
    edges = np.array([0, 1, 3, 4, 6.0])
    assert model.code_means(edges, [5, 2, 5, 2]) == {2: 2.0, 5: 1.0}
    with pytest.raises(ValueError):
        model.code_means(edges, [5, 2])


def test_read_column_fails_on_missing_and_garbled(tmp_path):
    with pytest.raises(FileNotFoundError):
        model.read_column(tmp_path / "none.txt", float)
    path = tmp_path / "edges.txt"
    path.write_text("# edges\n1.5\n2.5 3\n")
    with pytest.raises(ValueError):
        model.read_column(path, float)


def parameters(**changes):
    values = {f"c_on_pf{code}": 5.0 - 0.2 * code for code in range(8)}
    values.update(delta_v=0.7, i_ch_ua=10.0, n_discharge=4.0, d_hi_ns=8.0, d_lo_ns=2.0)
    values.update(changes)
    return values


def test_parameter_file_refuses_missing_and_unusable(tmp_path):
    values = parameters()
    del values["d_lo_ns"]
    with pytest.raises(ValueError):
        model.write_parameters(tmp_path / "p.txt", values)
    with pytest.raises(ValueError):
        model.write_parameters(tmp_path / "p.txt", parameters(i_ch_ua=float("nan")))
    with pytest.raises(ValueError):
        model.write_parameters(tmp_path / "p.txt", parameters(n_discharge=0))


def expected_period_ns(values, code):
    """T = C_on dV (1 + 1/N) / I_ch + t_H + t_u, written out again here."""
    c_on, n = values[f"c_on_pf{code}"] * 1e-12, values["n_discharge"]
    current = values["i_ch_ua"] * 1e-6
    undershoot = values["d_lo_ns"] * 1e-9 * n * current / (values["c_on_pf0"] * 1e-12)
    t_h = values["d_hi_ns"] * 1e-9 * (1 + 1 / n)
    t_u = values["d_lo_ns"] * 1e-9 + undershoot * c_on / current
    return 1e9 * (c_on * values["delta_v"] * (1 + 1 / n) / current + t_h + t_u)


def test_model_periods_follow_the_equation(tmp_path):
    values = parameters()
    path = tmp_path / "params.txt"
    model.write_parameters(path, values)
    image = model.compile_model(tmp_path, ROOT)

    edges, codes = model.run_model(image, tmp_path, path, 400, False, "hopping")
    means = model.code_means(edges[1:], codes[1:])
    assert sorted(means) == list(range(8))
    for code, period in means.items():
        assert period * 1e9 == pytest.approx(expected_period_ns(values, code), abs=1e-3)

    # fixed mode holds code 3, and the first period from a stop has no undershoot to recharge
    edges, codes = model.run_model(image, tmp_path, path, 50, True, "fixed")
    assert set(codes) == {3}
    lengths = np.diff(edges) * 1e9
    assert lengths[1:] == pytest.approx(expected_period_ns(values, 3), abs=1e-3)
    undershoot_ns = 2.0 * 4 * 10e-6 / 5e-12 * 4.4e-12 / 10e-6
    assert lengths[0] == pytest.approx(lengths[1] - undershoot_ns, abs=1e-3)


def test_model_refuses_an_unknown_parameter(tmp_path):
    path = tmp_path / "params.txt"
    model.write_parameters(path, parameters())
    with open(path, "a") as handle:
        handle.write("c_on_pf8 1.0\n")
    image = model.compile_model(tmp_path, ROOT)
    with pytest.raises(RuntimeError):
        model.run_model(image, tmp_path, path, 10, False, "hopping")


# the bench's stimulus

def test_sweeps_stay_below_the_comparator_threshold():
    points, stop = model_bench.sweep_points()
    assert max(value for _, value in points) < 0.98
    assert stop > points[-1][0]
    slopes = [(v2 - v1) / (t2 - t1) for (t1, v1), (t2, v2) in zip(points, points[1:]) if v2 > v1]
    assert slopes == [pytest.approx(model_bench.SLOPE_FAST), pytest.approx(model_bench.SLOPE_SLOW)]


def test_trip_cycles_keep_their_slopes():
    points, _ = model_bench.cycle_points([2e6, 1e6], 8e6, 0.26, 1.02)
    rising = [(v2 - v1) / (t2 - t1) for (t1, v1), (t2, v2) in zip(points, points[1:]) if v2 > v1]
    falling = [(v2 - v1) / (t2 - t1) for (t1, v1), (t2, v2) in zip(points, points[1:]) if v2 < v1]
    assert rising == [pytest.approx(2e6), pytest.approx(1e6)]
    assert falling == [pytest.approx(-8e6)] * 2


# the bench's figures from synthetic runs with known answers

def write_table(path, columns):
    names = list(columns)
    rows = np.array([columns[name] for name in names]).T
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def pwl_wave(points, step=0.1e-9):
    times, levels = zip(*points)
    time = np.arange(0, times[-1], step)
    return time, np.interp(time, times, levels)


@pytest.mark.parametrize("capacitance, current", [(5.0e-12, 9.4e-6), (3.6e-12, 12e-6)])
def test_sweep_figures_recover_the_node(tmp_path, capacitance, current):
    points, _ = model_bench.sweep_points()
    time, saw = pwl_wave(points)
    into = capacitance * np.gradient(saw, time) - current
    write_table(tmp_path / "saw.txt", {"time": time, "v(saw)": saw, "i(Vsaw)": -into,
                                        "v(dis)": np.zeros_like(time), "v(vh)": np.full_like(time, 0.98),
                                        "v(vl)": np.full_like(time, 0.3), "v(vlh)": np.full_like(time, 0.301)})
    found = model_bench.sweep_figures(tmp_path / "saw.txt", 1.8)
    assert found["capacitance"] == pytest.approx(capacitance, rel=2e-3)
    assert found["current"] == pytest.approx(current, rel=2e-3)
    assert (found["vh"], found["vl"]) == (pytest.approx(0.98), pytest.approx(0.3))


def test_sweep_figures_refuse_a_run_where_dis_rose(tmp_path):
    points, _ = model_bench.sweep_points()
    time, saw = pwl_wave(points)
    write_table(tmp_path / "saw.txt", {"time": time, "v(saw)": saw, "i(Vsaw)": np.zeros_like(time),
                                        "v(dis)": np.where(time > 300e-9, 1.8, 0.0),
                                        "v(vh)": np.full_like(time, 0.98), "v(vl)": np.full_like(time, 0.3),
                                        "v(vlh)": np.full_like(time, 0.3)})
    with pytest.raises(ValueError):
        model_bench.sweep_figures(tmp_path / "saw.txt", 1.8)


def test_bank_capacitances_in_code_order(tmp_path):
    time, saw = pwl_wave([(0, 0.25), (50e-9, 0.25), (400e-9, 0.95), (410e-9, 0.95)])
    slope = np.gradient(saw, time)
    capacitances = [5.0e-12 - 0.2e-12 * code for code in range(8)]
    columns = {"time": time, "v(saw0)": saw}
    columns.update({f"i(Vsaw{code})": -value * slope for code, value in enumerate(capacitances)})
    write_table(tmp_path / "bank.txt", columns)
    found = model_bench.bank_capacitances(tmp_path / "bank.txt")
    assert found == pytest.approx(capacitances, rel=2e-3)


def test_cycle_figures_give_delays_and_discharge(tmp_path):
    vh, vl, capacitance, current, net = 0.98, 0.3, 5e-12, 10e-6, 40e-6
    slopes = [2e6, 2e6, 2.8e6, 1.9e6]
    points, _ = model_bench.cycle_points(slopes, 8e6, vl - 0.04, vh + 0.04)
    time, saw = pwl_wave(points, step=0.05e-9)
    dis = np.zeros_like(time)
    ups = waveform.crossings(time, saw, vh, +1)
    downs = waveform.crossings(time, saw, vl, -1)
    for up, down in zip(ups, downs):
        dis[(time >= up + 9e-9) & (time < down + 2e-9)] = 1.8
    into = capacitance * np.gradient(saw, time) + np.where(dis > 0.9, net, -current)
    write_table(tmp_path / "saw.txt", {"time": time, "v(saw)": saw, "i(Vsaw)": -into, "v(dis)": dis})
    d_hi, d_lo, sink, spread = model_bench.cycle_figures(tmp_path / "saw.txt", 1.8, vh, vl,
                                                         capacitance, [7, 0])
    assert d_hi[7] == pytest.approx(9e-9, abs=0.1e-9) and d_hi[0] == pytest.approx(9e-9, abs=0.1e-9)
    assert d_lo == pytest.approx(2e-9, abs=0.1e-9)
    assert sink == pytest.approx(net, rel=0.02)
    with pytest.raises(ValueError):
        model_bench.cycle_figures(tmp_path / "saw.txt", 1.8, vh, vl, capacitance, [7, 0, 3])
