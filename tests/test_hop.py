import numpy as np
import pytest

from dighop import lfsr
from dighop.benches import decks, hop
from dighop.benches import held as held_module
from test_clock import synthetic_run, with_dis_and_fixed


def hopping(count=140, squeeze=False):
    codes = [3] + lfsr.codes(count)
    data, _ = synthetic_run(codes, step=2e-9)
    data = with_dis_and_fixed(data, 0)
    if squeeze:
        # end a code-7 period 20 ns early
        rising = np.flatnonzero(np.diff((data["v(clk)"] > 0.9).astype(int)) == 1)
        period = codes.index(7, 20)
        edge = rising[period + 1]
        data["v(clk)"][edge - 10:edge + 1] = 1.8
        data["v(dis)"] = 1.8 - data["v(clk)"]
    return data, codes


def held(period=1 / 3.0e6):
    """The held code-7 reference, as held.reference gives it."""
    return period


def test_nominal_hops_against_code_7():
    data, _ = hopping()
    figures = hop.judge(data, held(), 1.8)
    assert figures["codes_visited"] == 8
    assert figures["wrong_codes"] == 0
    assert figures["code7_period_ns"] == pytest.approx(333.33, rel=2e-3)
    assert figures["min_period_ratio"] == pytest.approx(1.0, abs=0.01)


def test_a_slow_reference_lowers_the_ratio():
    data, _ = hopping()
    figures = hop.judge(data, held(period=2 / 3.0e6), 1.8)
    assert figures["min_period_ratio"] == pytest.approx(0.5, abs=0.01)


def test_a_short_hop_is_found():
    data, _ = hopping(squeeze=True)
    figures = hop.judge(data, held(), 1.8)
    assert figures["shortest_hop_ns"] == pytest.approx(312.0, abs=1.0)
    assert figures["min_period_ratio"] == pytest.approx(0.936, abs=0.004)


def test_too_few_hops_fail():
    data, _ = hopping(count=100)
    with pytest.raises(ValueError, match="hop periods"):
        hop.judge(data, held(), 1.8)


def test_an_unsettled_or_short_reference_fails():
    with pytest.raises(ValueError, match="not settled"):
        held_module.reference([340e-9, 336e-9, 334e-9, 333e-9])
    with pytest.raises(ValueError, match="needed"):
        held_module.reference([334e-9, 333e-9, 333e-9])
    assert held_module.reference([350e-9, 333.2e-9, 333.3e-9, 333.4e-9]) == pytest.approx(333.3e-9)


def test_compose_needs_cells(tmp_path):
    (tmp_path / "bench.sp").write_text("* stimulus\nV1 a 0 1\n.end\n")
    with pytest.raises(ValueError):
        decks.compose("* header\n", "cells.spice", "bench.sp", str(tmp_path))
    (tmp_path / "bench.sp").write_text("* stimulus\n.include $ROOT/spice/dighop_core.spice\n.end\n")
    deck = decks.compose("* header\n", "cells.spice", "bench.sp", str(tmp_path))
    assert f".include {tmp_path}/spice/dighop_core.spice" in deck
    assert deck.index(".include cells.spice") < deck.index("dighop_core")


def test_run_all_runs_decks_and_fails_on_a_broken_one(tmp_path):
    good = "* good\n.option num_threads=1\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n"
    broken = "* broken\n.option num_threads=1\n.include /nonexistent/cells.spice\nV1 a 0 1\n.op\n.end\n"
    decks.run_all({str(tmp_path / "good"): good})
    assert "v(a) = 1" in (tmp_path / "good" / "run.log").read_text()
    with pytest.raises(RuntimeError, match="broken"):
        decks.run_all({str(tmp_path / "good"): good, str(tmp_path / "broken"): broken})


def test_run_all_fails_on_a_library_that_did_not_load(tmp_path):
    # ngspice reports the missing library and goes on with the instance's outputs at zero
    deck = ("* missing library\n.option num_threads=1\nV1 a 0 1\nR1 a 0 1k\nAseq [a] [b] missing\n"
            ".model missing d_cosim simulation=\"/nonexistent/library.so\"\n"
            ".control\nop\n.endc\n.end\n")
    with pytest.raises(RuntimeError, match="shared library|failed to load"):
        decks.run_all({str(tmp_path / "lost"): deck})


def test_hop_run_length_scales_with_the_code7_period():
    from dighop import clock
    short, long = hop.stop_time(240e-9), hop.stop_time(480e-9)
    assert long - hop.EN_RISE_S == pytest.approx(2 * (short - hop.EN_RISE_S))
    # every period at its nominal length from the code-7 period, plus the margin
    codes = [lfsr.FIXED_CODE] + lfsr.codes(hop.HOPS + 1)
    nominal = sum(300e-9 * clock.frequency_mhz(7) / clock.frequency_mhz(code) for code in codes)
    assert hop.stop_time(300e-9) == pytest.approx(hop.EN_RISE_S + hop.LENGTH_MARGIN * nominal)
