"""The kit's full KLayout rule deck on a drawn cell, its front-end rules included.

The kit's sky130A.lydrc runs its back-end and grid rules only, unless the deck's own FEOL
switch is set. This writes a copy of the deck with FEOL = true into a folder outside the
project, runs it in KLayout's batch mode on each GDS file given, and reads the report database
that it writes. Every finding fails, with one kind set apart: the wide-metal spacing rules
(m1.3ab, m2.3ab, m3.3ab, m4.5ab) compare the part of a metal wider than 3 um with the rest of
the same layer, and report the line where a narrower strap leaves a wide plate as an edge pair
of zero length apart. Such a pair is printed as a joint and does not fail; any other pair of
those rules fails.

    python3 tools/kit_drc.py build/gds/bank.gds [more.gds ...]

Exit 1 on a finding, 2 when the deck can't run or its report can't be read.
"""

import os
import re
import subprocess
import sys
import tempfile
import xml.etree.ElementTree as ElementTree

DECK = os.path.join("libs.tech", "klayout", "drc", "sky130A.lydrc")
FEOL_OFF = re.compile(r"^FEOL\s*=\s*false\b", re.MULTILINE)
JOINT_RULES = ("m1.3ab", "m2.3ab", "m3.3ab", "m4.5ab")
# categories that exist in the report only when the front-end rules ran
FRONT_END_RULES = ("lvtn.3b", "lvtn.4b", "poly.7", "nsdm.1")
EDGE_PAIR = re.compile(r"^edge-pair: \(([^;]+),([^;]+);([^)]+),([^)]+)\)[/|]"
                       r"\(([^;]+),([^;]+);([^)]+),([^)]+)\)$")


class DeckError(Exception):
    """The deck could not run, or what it wrote could not be read."""


def feol_deck(kit_root, folder):
    """Write the kit's deck with FEOL switched on into folder; return its path."""
    source = os.path.join(kit_root, DECK)
    if not os.path.isfile(source):
        raise DeckError(f"no KLayout deck at {source}")
    with open(source) as handle:
        text = handle.read()
    text, count = FEOL_OFF.subn("FEOL = true", text)
    if count != 1:
        raise DeckError(f"{source}: expected one 'FEOL = false' line, found {count}")
    path = os.path.join(folder, "sky130A_feol.lydrc")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def run_deck(deck, gds, report):
    """Run the deck in batch mode on gds, writing report; returns KLayout's log."""
    if not os.path.isfile(gds):
        raise DeckError(f"no layout at {gds}")
    try:
        result = subprocess.run(["klayout", "-b", "-r", deck, "-rd", f"input={gds}",
                                 "-rd", f"report={report}"], capture_output=True, text=True)
    except OSError as error:
        raise DeckError(f"klayout can't be started: {error}") from error
    if result.returncode != 0:
        raise DeckError(f"klayout stopped with {result.returncode}: {result.stderr[-400:]}")
    return result.stdout


def findings(report):
    """Rule name -> list of finding values, from a KLayout report database (lyrdb XML)."""
    try:
        root = ElementTree.parse(report).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise DeckError(f"{report}: {error}") from error
    categories = root.find("categories")
    items = root.find("items")
    if root.tag != "report-database" or categories is None or items is None:
        raise DeckError(f"{report}: not a report database with categories and items")
    rules = {category.findtext("name", "").strip("'") for category in categories}
    missing = [rule for rule in FRONT_END_RULES if rule not in rules]
    if missing:
        raise DeckError(f"{report}: front-end rules {', '.join(missing)} did not run")
    found = {}
    for item in items:
        rule = (item.findtext("category") or "").strip("'")
        if rule not in rules:
            raise DeckError(f"{report}: a finding of unknown rule '{rule}'")
        values = [value.text or "" for value in item.iter("value")]
        found.setdefault(rule, []).append(values[0] if values else "")
    return found


def joint(value):
    """True for an edge pair whose edges lie on one line and overlap: zero apart."""
    match = EDGE_PAIR.match(value.strip())
    if not match:
        return False
    x1, y1, x2, y2, x3, y3, x4, y4 = (float(text) for text in match.groups())
    if y1 == y2 == y3 == y4:
        low, high = max(min(x1, x2), min(x3, x4)), min(max(x1, x2), max(x3, x4))
    elif x1 == x2 == x3 == x4:
        low, high = max(min(y1, y2), min(y3, y4)), min(max(y1, y2), max(y3, y4))
    else:
        return False
    return high > low


def split(found):
    """(failures, joints): rule -> count of findings that fail, and of wide-metal joints."""
    failures, joints = {}, {}
    for rule, values in found.items():
        for value in values:
            kind = joints if rule in JOINT_RULES and joint(value) else failures
            kind[rule] = kind.get(rule, 0) + 1
    return failures, joints


def summary(name, failures, joints):
    words = ", ".join(f"{rule} {count}" for rule, count in sorted(failures.items())) or "none"
    line = f"{name}: kit deck with front-end rules, findings: {words}"
    if joints:
        line += "; wide-metal joints (zero apart, not failed): " + ", ".join(
            f"{rule} {count}" for rule, count in sorted(joints.items()))
    return line


def main(argv):
    if not argv:
        print("usage: python3 tools/kit_drc.py CELL.gds [CELL.gds ...]", file=sys.stderr)
        return 2
    kit_root = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                            os.environ.get("PDK", "sky130A"))
    status = 0
    try:
        with tempfile.TemporaryDirectory(prefix="kit_drc_") as folder:
            deck = feol_deck(kit_root, folder)
            for gds in argv:
                name = os.path.splitext(os.path.basename(gds))[0]
                report = os.path.join(folder, f"{name}.lyrdb")
                run_deck(deck, os.path.abspath(gds), report)
                failures, joints = split(findings(report))
                print(summary(name, failures, joints))
                if failures:
                    status = 1
    except DeckError as error:
        print(f"kit_drc: {error}", file=sys.stderr)
        return 2
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
