import pytest

from dighop.benches import trim_supply as bench


def found(values):
    """{(vdd, temp): MHz} from values in the order 1.62 V at -20, 27, 85 C, then 1.98 V."""
    keys = [(vdd, temp) for vdd in (1.62, 1.98) for temp in (-20.0, 27.0, 85.0)]
    return dict(zip(keys, values))


def test_known_extremes_and_supply_shift():
    result = bench.figures(2.5, found([2.52, 2.49, 2.45, 2.56, 2.53, 2.47]))
    assert result["fixed_freq_min_mhz"] == 2.45
    assert result["fixed_freq_max_mhz"] == 2.56
    # 2.49 is -0.4% and 2.53 is +1.2% of 2.5
    assert result["supply_shift_pct"] == pytest.approx(1.6)
    assert result["supply_deviation_pct"] == pytest.approx(1.2)
    assert result["freq_mhz_v1p62_tm20"] == 2.52
    assert result["freq_mhz_v1p98_t85"] == 2.47


def test_extremes_in_both_orders_and_the_sign_of_the_shift():
    result = bench.figures(2.5, found([2.47, 2.53, 2.56, 2.45, 2.47, 2.52]))
    assert result["fixed_freq_min_mhz"] == 2.45
    assert result["fixed_freq_max_mhz"] == 2.56
    assert result["supply_shift_pct"] == pytest.approx(-2.4)
    assert result["supply_deviation_pct"] == pytest.approx(1.2)


def test_the_temperature_at_27c_is_not_an_extreme():
    # 27 C sets the supply figures only, never the window's extremes
    result = bench.figures(2.5, found([2.50, 2.30, 2.50, 2.50, 2.70, 2.50]))
    assert result["fixed_freq_min_mhz"] == result["fixed_freq_max_mhz"] == 2.5


def test_a_missing_combination_fails():
    values = found([2.5] * 6)
    del values[(1.98, 85.0)]
    with pytest.raises(KeyError):
        bench.figures(2.5, values)
