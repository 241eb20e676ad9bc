import numpy as np
import pytest

from dighop import clock, lfsr, periods
from test_clock import synthetic_run, with_dis_and_fixed


def write(path, data):
    path.parent.mkdir(parents=True, exist_ok=True)
    names = list(data)
    columns = np.column_stack([data[name] for name in names])
    np.savetxt(path, columns, header=" ".join(names), comments="")


def bench_folder(tmp_path, codes):
    data, starts = synthetic_run(codes)
    data = with_dis_and_fixed(data, 0)
    data["v(en)"] = np.where(data["time"] > 0.5e-6, 1.8, 0.0)
    write(tmp_path / "clock" / "clock.txt", data)
    for code in range(8):
        held, _ = synthetic_run([code] * 6, step=0.2e-9)
        write(tmp_path / f"held_code{code}" / "held.txt", held)
    return starts


def test_table_of_a_hopping_run(tmp_path):
    codes = [3] + lfsr.codes(10)
    starts = bench_folder(tmp_path, codes)
    rows, references, bad = periods.table(str(tmp_path), 1.8)
    assert bad == 0
    assert len(rows) >= len(codes) - 2
    assert [row[3] for row in rows] == codes[:len(rows)]
    assert [row[4] for row in rows] == codes[:len(rows)]
    assert rows[0][6] == "start"
    assert rows[1][2] == pytest.approx(clock.frequency_mhz(codes[1]), rel=5e-3)
    assert rows[1][0] == pytest.approx(starts[1] * 1e6, abs=2e-3)
    assert 1e-6 / references[7] == pytest.approx(3.0, rel=5e-3)


def test_main_writes_the_plot_and_ends_with_the_code_frequencies(tmp_path, capsys):
    bench_folder(tmp_path, [3] + lfsr.codes(10))
    png = tmp_path / "periods.png"
    periods.main([str(tmp_path), "--png", str(png)])
    assert png.stat().st_size > 1000
    last = capsys.readouterr().out.strip().splitlines()[-1]
    assert last.startswith("MHz by code") and "7: 3.00" in last and str(tmp_path) in last


def test_missing_run_fails(tmp_path):
    with pytest.raises(SystemExit):
        periods.main([str(tmp_path)])
