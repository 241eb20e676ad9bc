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
    assert datasheet.samples_text(found) == "tt, 1 samples: 9 to 9"


def test_samples_text_gives_the_corner_or_the_statistic():
    found = records(("ss_cold temp=85 sample 2", 2.47), ("ss_cold temp=85 sample 1", 2.44),
                    ("ss_cold", 2.5))
    assert datasheet.samples_text(found) == "ss_cold, 2 samples: 2.44 to 2.47"
    statistic = records(("tt, sigma of 20 samples", 0.785))
    assert datasheet.samples_text(statistic) == "tt, sigma of 20 samples: 0.785"
    assert datasheet.corner_text(statistic, "tt") == "–"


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
    with pytest.raises(ValueError):
        datasheet.readme_table(str(tmp_path))


def test_status_over_every_figure():
    found = records(("tt", 140), ("ff_hot", 238))
    assert datasheet.status({"max": 300}, found) == "met"
    assert datasheet.status({"max": 150, "stretch": True}, found) == "missed (stretch)"
    assert datasheet.status({"min": 200}, found) == "missed"
    assert datasheet.status({}, found) == "reported"


def test_where_text():
    assert datasheet.where_text({"where": "ss_cold temp=85 sample 4"}) == "ss_cold 85 C, sample 4"
    assert datasheet.where_text({"where": "tt vdd=1.62"}) == "tt 1.62 V"
    assert datasheet.where_text({"where": "ff_hot"}) == "ff_hot"
    assert datasheet.where_text({"where": "tt, sigma of 20 samples"}) == "tt, sigma of 20 samples"
    for garbled in ("tt temp=85 sample", "tt sample 3 extra", "tt volts=2", ""):
        with pytest.raises(ValueError):
            datasheet.where_text({"where": garbled})


@pytest.mark.parametrize("order", [1, -1])
def test_worst_text_picks_the_side_that_the_limit_bounds(order):
    found = records(("tt", 181.0), ("ss_cold", 153.0), ("ff_hot", 235.0))[::order]
    assert datasheet.worst_text({"max": 300}, found) == ("235", "ff_hot")
    assert datasheet.worst_text({"min": 100}, found) == ("153", "ss_cold")
    assert datasheet.worst_text({"min": 1, "max": 300}, found) == ("153 to 235", "ss_cold and ff_hot")
    assert datasheet.worst_text({}, found) == ("153 to 235", "ss_cold and ff_hot")


def test_worst_text_of_equal_figures():
    assert datasheet.worst_text({"max": 0}, records(("tt", 0), ("ff_hot", 0))) == ("0", "every corner")
    sampled = records(("ff_hot temp=-20 sample 1", 0), ("ff_hot temp=-20 sample 2", 0))
    assert datasheet.worst_text({"max": 0}, sampled) == ("0", "every sample")
    assert datasheet.worst_text({"max": 0}, records(("tt", 3))) == ("3", "tt")


def test_limit_words():
    assert datasheet.limit_words({"min": 2.375, "max": 2.625, "unit": "MHz"}) == "2.375 to 2.625 MHz"
    assert datasheet.limit_words({"max": 150, "unit": "ps", "stretch": True}) == "at most 150 ps (stretch)"
    assert datasheet.limit_words({"min": 14, "unit": "dB"}) == "at least 14 dB"
    assert datasheet.limit_words({}) == "none"


def test_write_readme_replaces_only_the_marked_block(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"# Top\n\n{datasheet.README_START} from an old run -->\n\n| old |\n\n"
                      f"{datasheet.README_END}\n\nAfter.\n")
    datasheet.write_readme(str(readme), "run A", "| new |")
    text = readme.read_text()
    assert "| old |" not in text and "| new |" in text
    assert "comes from run A." in text
    assert text.startswith("# Top\n") and text.endswith(f"{datasheet.README_END}\n\nAfter.\n")
    datasheet.write_readme(str(readme), "run B", "| newer |")
    assert readme.read_text().count(datasheet.README_START) == 1


@pytest.mark.parametrize("text", ["no markers\n", f"{datasheet.README_END}\n{datasheet.README_START}\n",
                                  f"{datasheet.README_START}\n{datasheet.README_START}\n{datasheet.README_END}\n"])
def test_write_readme_fails_without_its_markers(tmp_path, text):
    readme = tmp_path / "README.md"
    readme.write_text(text)
    with pytest.raises(ValueError):
        datasheet.write_readme(str(readme), "run A", "| new |")
    assert readme.read_text() == text
