import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import datasheet  # noqa: E402


def records(*pairs):
    return [{"where": where, "value": str(value)} for where, value in pairs]


def test_corner_text_gives_the_range_at_a_corner_and_leaves_samples_out():
    found = records(("tt temp=-20", 2.51), ("tt temp=85", 2.47), ("tt sample 3", 9.0),
                    ("ff_hot", 2.6))
    assert datasheet.corner_text(found, "tt") == "2.47 to 2.51"
    assert datasheet.corner_text(found, "ff_hot") == "2.6"
    assert datasheet.corner_text(found, "ss_cold") == "–"
    assert datasheet.samples_text(found) == "1 samples: 9 to 9"


def test_limit_text():
    assert datasheet.limit_text({"min": 2.375, "max": 2.625}) == "≥ 2.375 and ≤ 2.625"
    assert datasheet.limit_text({"max": 300}) == "≤ 300"
    assert datasheet.limit_text({}) == "none"


def test_printed_reads_figures_and_fails_without_a_log(tmp_path):
    folder = tmp_path / "dighop" / "spec" / "codes" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("clk_rise_ns = 0.98\nnoise line\nduty = 0.8\n")
    assert datasheet.printed(str(tmp_path), "dighop", "codes", "tt") == {
        "clk_rise_ns": 0.98, "duty": 0.8}
    with pytest.raises(FileNotFoundError):
        datasheet.printed(str(tmp_path), "dighop", "codes", "ff_hot")


def test_every_row_needs_a_figure(tmp_path):
    for config in datasheet.CONFIGS:
        folder = tmp_path / config / "spec"
        folder.mkdir(parents=True)
        (folder / "values.csv").write_text("row,where,value,unit,netlist\n")
    with pytest.raises(ValueError):
        datasheet.row_table(str(tmp_path))


def test_status_over_every_figure():
    found = records(("tt", 140), ("ff_hot", 238))
    assert datasheet.status({"max": 300}, found) == "met"
    assert datasheet.status({"max": 150, "stretch": True}, found) == "missed (stretch)"
    assert datasheet.status({"min": 200}, found) == "missed"
    assert datasheet.status({}, found) == "reported"
