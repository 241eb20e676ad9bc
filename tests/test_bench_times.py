import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import bench_times  # noqa: E402


def run_folder(root, bench, run, start, seconds):
    folder = root / bench / run
    folder.mkdir(parents=True)
    for name, when in (("run.sp", start), ("run.log", start + seconds / 2), ("post.log", start + seconds)):
        path = folder / name
        path.write_text("x")
        os.utime(path, (when, when))


def test_minutes_of_each_corner_and_the_sum_of_samples(tmp_path):
    run_folder(tmp_path, "clock", "tt", 1000, 240)
    run_folder(tmp_path, "clock", "ff_hot", 1000, 120)
    run_folder(tmp_path, "dac", "tt_sample_1", 2000, 30)
    run_folder(tmp_path, "dac", "tt_sample_2", 3000, 90)
    found = bench_times.table(str(tmp_path))
    assert found["clock"]["tt"] == pytest.approx(4.0)
    assert found["clock"]["ff_hot"] == pytest.approx(2.0)
    assert found["dac"]["tt samples"] == pytest.approx(2.0)


def test_missing_or_empty_run_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        bench_times.table(str(tmp_path / "nothing"))
    with pytest.raises(ValueError):
        bench_times.table(str(tmp_path))
    (tmp_path / "clock" / "tt").mkdir(parents=True)
    with pytest.raises(ValueError):
        bench_times.table(str(tmp_path))


def test_cpu_minutes_sum_the_records_and_say_where_none_was_written(tmp_path):
    run_folder(tmp_path, "clock", "tt", 1000, 240)
    (tmp_path / "clock" / "tt" / "held_code0").mkdir()
    (tmp_path / "clock" / "tt" / "held_code0" / "cpu_s.txt").write_text("90.0\n")
    (tmp_path / "clock" / "tt" / "held_code1").mkdir()
    (tmp_path / "clock" / "tt" / "held_code1" / "cpu_s.txt").write_text("30.0\n")
    run_folder(tmp_path, "dac", "tt", 1000, 6)
    found = bench_times.cpu_table(str(tmp_path))
    assert found["clock"]["tt"] == pytest.approx(2.0)
    assert "dac" not in found


def test_a_garbled_cpu_record_fails(tmp_path):
    run_folder(tmp_path, "clock", "tt", 1000, 240)
    for text in ("", "ninety\n", "-3\n", "nan\n"):
        (tmp_path / "clock" / "tt" / "cpu_s.txt").write_text(text)
        with pytest.raises(ValueError):
            bench_times.cpu_table(str(tmp_path))
