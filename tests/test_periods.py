import numpy as np
import pytest

from dighop import lfsr, periods
from test_clock import synthetic_run, with_dis_and_fixed


def write(path, data):
    names = list(data)
    columns = np.column_stack([data[name] for name in names])
    np.savetxt(path, columns, header=" ".join(names), comments="")


def test_table_of_a_hopping_run(tmp_path):
    codes = [3] + lfsr.codes(6)
    data, starts = synthetic_run(codes)
    data = with_dis_and_fixed(data, 0)
    path = tmp_path / "clock.txt"
    write(path, data)
    rows = periods.table(str(path), 1.8)
    assert [row[2] for row in rows] == codes[1:]
    assert [row[3] for row in rows] == codes[1:]
    assert rows[0][1] == pytest.approx(1e3 / (2.125 + 0.125 * codes[1]), rel=5e-3)
    assert rows[0][0] == pytest.approx(starts[1] * 1e6, abs=2e-3)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(SystemExit):
        periods.main([str(tmp_path / "clock.txt")])
