import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import kit_drc  # noqa: E402

RULES = kit_drc.FRONT_END_RULES + ("m3.3ab", "m4.5ab", "m1.2")


def report(path, items, rules=RULES):
    """A small report database in the layout KLayout writes."""
    categories = "".join(f"<category><name>{rule}</name><categories></categories></category>"
                         for rule in rules)
    found = "".join(f"<item><tags/><category>'{rule}'</category><cell>bank</cell>"
                    f"<values><value>{value}</value></values></item>" for rule, value in items)
    path.write_text(f'<?xml version="1.0" encoding="utf-8"?><report-database>'
                    f"<categories>{categories}</categories><cells/><items>{found}</items>"
                    f"</report-database>")
    return str(path)


ZERO_APART = "edge-pair: (94.48,13.2;92.88,13.2)/(93.28,13.2;94.48,13.2)"
APART = "edge-pair: (94.48,13.2;92.88,13.2)/(93.28,13.5;94.48,13.5)"


def test_findings_are_counted_by_rule(tmp_path):
    found = kit_drc.findings(report(tmp_path / "r.lyrdb", [
        ("lvtn.4b", "edge-pair: (1,4.37;1,4.5)/(0.9,4.5;0.9,4.37)"),
        ("lvtn.4b", "edge-pair: (2,4.37;2,4.5)/(1.9,4.5;1.9,4.37)"),
        ("m1.2", "edge-pair: (0,0;1,0)/(1,0.1;0,0.1)")]))
    failures, joints = kit_drc.split(found)
    assert failures == {"lvtn.4b": 2, "m1.2": 1}
    assert joints == {}


def test_joint_is_two_edges_on_one_line_that_overlap_in_either_order():
    assert kit_drc.joint(ZERO_APART)
    assert kit_drc.joint("edge-pair: (93.28,13.2;94.48,13.2)/(94.48,13.2;92.88,13.2)")
    assert kit_drc.joint("edge-pair: (87.005,42.25;87.005,40.45)/(87.005,40.85;87.005,41.85)")
    assert not kit_drc.joint(APART)
    assert not kit_drc.joint("edge-pair: (87.005,42.25;87.005,40.45)/(87.305,40.85;87.305,41.85)")
    # on one line but end to end, or apart along it
    assert not kit_drc.joint("edge-pair: (0,1;2,1)/(2,1;3,1)")
    assert not kit_drc.joint("edge-pair: (0,1;2,1)/(2.2,1;3,1)")
    assert not kit_drc.joint("polygon: (0,0;0,1;1,1;1,0)")


def test_only_wide_metal_rules_have_joints(tmp_path):
    found = kit_drc.findings(report(tmp_path / "r.lyrdb", [
        ("m3.3ab", ZERO_APART), ("m3.3ab", APART), ("m4.5ab", ZERO_APART),
        ("lvtn.4b", ZERO_APART)]))
    failures, joints = kit_drc.split(found)
    assert failures == {"m3.3ab": 1, "lvtn.4b": 1}
    assert joints == {"m3.3ab": 1, "m4.5ab": 1}
    line = kit_drc.summary("bank", failures, joints)
    assert "lvtn.4b 1, m3.3ab 1" in line and "m4.5ab 1" in line


def test_a_report_without_the_front_end_rules_fails(tmp_path):
    with pytest.raises(kit_drc.DeckError, match="did not run"):
        kit_drc.findings(report(tmp_path / "r.lyrdb", [], rules=("m3.3ab", "m1.2")))


def test_a_finding_of_a_rule_the_report_does_not_list_fails(tmp_path):
    with pytest.raises(kit_drc.DeckError, match="unknown rule"):
        kit_drc.findings(report(tmp_path / "r.lyrdb", [("poly.99", ZERO_APART)]))


def test_a_garbled_or_missing_report_fails(tmp_path):
    garbled = tmp_path / "garbled.lyrdb"
    garbled.write_text("<report-database><categories>")
    with pytest.raises(kit_drc.DeckError):
        kit_drc.findings(str(garbled))
    with pytest.raises(kit_drc.DeckError):
        kit_drc.findings(str(tmp_path / "none.lyrdb"))
    other = tmp_path / "other.lyrdb"
    other.write_text("<report-database><categories/></report-database>")
    with pytest.raises(kit_drc.DeckError, match="categories and items"):
        kit_drc.findings(str(other))


def test_the_deck_copy_switches_on_the_front_end_rules_once(tmp_path):
    kit = tmp_path / "kit"
    deck = kit / kit_drc.DECK
    deck.parent.mkdir(parents=True)
    deck.write_text("BEOL    = true\nFEOL    = false # front-end-of-line checks\n")
    written = kit_drc.feol_deck(str(kit), str(tmp_path))
    assert open(written).read() == "BEOL    = true\nFEOL = true # front-end-of-line checks\n"
    deck.write_text("FEOL = true\n")
    with pytest.raises(kit_drc.DeckError, match="found 0"):
        kit_drc.feol_deck(str(kit), str(tmp_path))
    with pytest.raises(kit_drc.DeckError, match="no KLayout deck"):
        kit_drc.feol_deck(str(tmp_path / "nokit"), str(tmp_path))


def test_a_missing_layout_fails():
    assert kit_drc.main([os.path.join(ROOT, "build", "gds", "nocell.gds")]) == 2


def test_every_drawn_cell_passes_the_kit_deck(tmp_path):
    cells = sorted(name[:-3] for name in os.listdir(os.path.join(ROOT, "layout"))
                   if name.endswith(".py") and name != "kit.py")
    assert "bank" in cells and "comp_hi" in cells and "comp_lo" in cells
    for cell in cells:
        subprocess.run([sys.executable, os.path.join(ROOT, "layout", f"{cell}.py"), "--out",
                        str(tmp_path)], check=True, capture_output=True)
    assert kit_drc.main([str(tmp_path / f"{cell}.gds") for cell in cells]) == 0
