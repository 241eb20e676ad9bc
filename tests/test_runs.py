import pytest

from dighop import runs


def test_read_values_and_printed(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n"
                                         "jitter,tt,181.1,ps,schematic\njitter,ff_hot,237.9,ps,schematic\n")
    records = runs.read_values(tmp_path)
    assert [(record["where"], float(record["value"])) for record in records] == [
        ("tt", 181.1), ("ff_hot", 237.9)]
    (tmp_path / "command.log").write_text("Note: ngspice\ntrim_code = 15\nrun = done\nd_lo_ns = -1.8\n")
    assert runs.read_printed(tmp_path / "command.log") == {"trim_code": 15.0, "d_lo_ns": -1.8}


def test_missing_and_garbled_runs_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        runs.read_values(tmp_path)
    with pytest.raises(FileNotFoundError):
        runs.read_printed(tmp_path / "command.log")
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\njitter,tt,high,ps,schematic\n")
    with pytest.raises(ValueError):
        runs.read_values(tmp_path)
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\njitter,tt\n")
    with pytest.raises(ValueError):
        runs.read_values(tmp_path)
