import numpy as np
import pytest

from dighop.benches import clock as bench


def sawtooth(rise, fall, periods=4, share_to=None, step=0.2e-9):
    """SAW from 0.3 V to 1.0 V in `rise` and back in `fall`; share_to drops it at the top."""
    low, high = 0.3, 1.0
    start = high if share_to is None else share_to
    fall_time = fall * (start - low) / (high - low)
    one = np.concatenate([np.linspace(low, high, int(rise / step), endpoint=False),
                          np.linspace(start, low, int(fall_time / step), endpoint=False)])
    saw = np.tile(one, periods)
    return np.arange(saw.size) * step, saw


def test_ratio_of_a_known_sawtooth():
    ratios = bench.discharge_ratios({0: sawtooth(400e-9, 100e-9)})
    assert ratios[0] == pytest.approx(4.0, rel=1e-2)


def test_charge_sharing_at_the_top_does_not_move_the_ratio():
    # code 7 ramps on less capacitance, and the units joining at the top pull SAW to 0.79 V;
    # its discharge slope is code 0's
    runs = {0: sawtooth(400e-9, 100e-9), 7: sawtooth(278e-9, 100e-9, share_to=0.79)}
    ratios = bench.discharge_ratios(runs)
    assert ratios[7] == pytest.approx(4.0, rel=1e-2)


def test_a_weak_or_strong_discharge_shows_in_both_orders():
    weak = bench.discharge_ratios({0: sawtooth(400e-9, 200e-9), 3: sawtooth(350e-9, 100e-9)})
    assert weak[0] == pytest.approx(2.0, rel=1e-2) and weak[3] == pytest.approx(4.0, rel=1e-2)
    strong = bench.discharge_ratios({0: sawtooth(400e-9, 50e-9), 3: sawtooth(350e-9, 100e-9)})
    assert strong[0] == pytest.approx(8.0, rel=1e-2) and strong[3] == pytest.approx(4.0, rel=1e-2)
    swapped = bench.discharge_ratios({0: sawtooth(100e-9, 400e-9)})
    assert swapped[0] == pytest.approx(0.25, rel=1e-2)


def test_missing_code_0_or_a_flat_saw_fails():
    with pytest.raises(ValueError, match="code 0"):
        bench.discharge_ratios({3: sawtooth(400e-9, 100e-9)})
    time = np.arange(0, 1e-6, 1e-9)
    with pytest.raises(ValueError, match="never passed"):
        bench.discharge_ratios({0: (time, np.full_like(time, 0.3))})


def test_segments_of_fixed_hopping_fixed():
    assert bench.segments([True] * 3 + [False] * 5 + [True] * 2) == (3, 5, 2)
    assert bench.segments([True] * 4) == (4, 0, 0)
