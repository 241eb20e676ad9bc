import os
import stat

import pytest

from dighop.benches import decks

# stand-in for ngspice: notes when it starts and ends, and fails when the deck says so
FAKE = """#!/usr/bin/env python3
import os, sys, time
log = os.environ["FAKE_LOG"]
with open(log, "a") as handle:
    handle.write(f"start {os.getcwd()} {time.time()}\\n")
time.sleep(0.3)
with open("out.txt", "w") as handle:
    handle.write(os.getcwd())
with open(log, "a") as handle:
    handle.write(f"end {os.getcwd()} {time.time()}\\n")
sys.exit(1 if "fail" in open("run.sp").read() else 0)
"""


DECK = "* deck\n.option num_threads=1\n"


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(FAKE)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("FAKE_LOG", str(tmp_path / "log.txt"))
    monkeypatch.setattr(decks, "SLOT_FOLDER", str(tmp_path / "slots"))
    monkeypatch.setattr(decks, "SLOTS", 2)
    monkeypatch.setattr(decks, "POLL_S", 0.02)
    return tmp_path / "log.txt"


def most_at_once(log):
    events = []
    for line in log.read_text().splitlines():
        kind, _, moment = line.split()
        events.append((float(moment), 1 if kind == "start" else -1))
    level = peak = 0
    for _, change in sorted(events):
        level += change
        peak = max(peak, level)
    return peak, sum(1 for _, change in events if change > 0)


def test_runs_never_exceed_the_slots(tmp_path, fake_ngspice):
    decks.run_all({str(tmp_path / f"run{k}"): DECK for k in range(5)})
    assert most_at_once(fake_ngspice) == (2, 5)


def test_a_failed_run_fails_the_wait(tmp_path, fake_ngspice):
    with pytest.raises(RuntimeError, match="run1"):
        decks.run_all({str(tmp_path / "run0"): DECK, str(tmp_path / "run1"): "* fail\n.option num_threads=1\n"})


def test_waiting_on_a_run_never_submitted_fails(tmp_path, fake_ngspice):
    runs = decks.Runs()
    runs.submit(str(tmp_path / "run0"), DECK)
    with pytest.raises(ValueError):
        runs.wait([str(tmp_path / "other")])


def test_first_goes_ahead_of_the_queue(tmp_path, fake_ngspice, monkeypatch):
    # one slot, so the order of the starts is the order of the queue
    monkeypatch.setattr(decks, "SLOTS", 1)
    runs = decks.Runs()
    for k in range(3):
        runs.submit(str(tmp_path / f"late{k}"), DECK)
    runs.submit(str(tmp_path / "urgent"), DECK, first=True)
    runs.wait([str(tmp_path / "urgent")])
    starts = [line.split()[1] for line in fake_ngspice.read_text().splitlines()
              if line.startswith("start")]
    assert starts[0].endswith("urgent")


def test_a_deck_without_one_thread_is_refused(tmp_path, fake_ngspice):
    for deck in ("* deck\n", "* deck\n.option num_threads=2\n", "* deck\n* .option num_threads=1\n"):
        with pytest.raises(ValueError, match="num_threads"):
            decks.run_all({str(tmp_path / "run0"): deck})
    decks.run_all({str(tmp_path / "run1"): "* deck\n.options reltol=1e-4 num_threads=1 klu\n"})


def test_each_run_records_its_cpu_seconds(tmp_path):
    # a real ngspice run: its CPU time is above zero and far below a minute
    deck = "* one op\n.option num_threads=1\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n"
    decks.run_all({str(tmp_path / "op"): deck})
    seconds = float((tmp_path / "op" / decks.CPU_FILE).read_text())
    assert 0 < seconds < 60


def starts(log):
    return [line.split()[1] for line in log.read_text().splitlines() if line.startswith("start")]


def test_a_repeated_deck_is_simulated_once(tmp_path, fake_ngspice):
    cache = str(tmp_path / "cache")
    decks.run_all({str(tmp_path / "first"): DECK, str(tmp_path / "twin"): DECK}, cache=cache)
    decks.run_all({str(tmp_path / "later"): DECK}, cache=cache)
    ran = starts(fake_ngspice)
    assert len(ran) == 1
    for name in ("twin", "later"):
        folder = tmp_path / name
        if str(folder) == ran[0]:
            continue
        assert (folder / "out.txt").read_text() == ran[0]
        assert (folder / decks.REUSED_FILE).read_text().strip() == ran[0]
        assert float((folder / decks.CPU_FILE).read_text()) == 0


def test_a_deck_naming_a_changed_file_runs_again(tmp_path, fake_ngspice):
    cache = str(tmp_path / "cache")
    cells = tmp_path / "cells.spice"
    inner = tmp_path / "inner.spice"
    inner.write_text("R1 a 0 1k\n")
    cells.write_text(".include inner.spice\n")
    deck = DECK + f".include {cells}\n"
    decks.run_all({str(tmp_path / "one"): deck}, cache=cache)
    decks.run_all({str(tmp_path / "two"): deck}, cache=cache)
    assert len(starts(fake_ngspice)) == 1
    inner.write_text("R1 a 0 2k\n")
    decks.run_all({str(tmp_path / "three"): deck}, cache=cache)
    assert len(starts(fake_ngspice)) == 2
    decks.run_all({str(tmp_path / "four"): deck.replace("num_threads=1", "num_threads=1 klu")},
                  cache=cache)
    assert len(starts(fake_ngspice)) == 3


def test_the_same_file_under_another_path_is_the_same_deck(tmp_path, fake_ngspice):
    cache = str(tmp_path / "cache")
    for name in ("a", "b"):
        (tmp_path / name).mkdir()
        (tmp_path / name / "cells.spice").write_text(f"* The cells of bench {name}\nR1 a 0 1k\n")
    decks.run_all({str(tmp_path / "a" / "run"): DECK + f".include {tmp_path}/a/cells.spice\n"},
                  cache=cache)
    decks.run_all({str(tmp_path / "b" / "run"): DECK + f".include {tmp_path}/b/cells.spice\n"},
                  cache=cache)
    assert len(starts(fake_ngspice)) == 1


def test_a_reused_failed_run_fails_too(tmp_path, fake_ngspice):
    cache = str(tmp_path / "cache")
    failing = "* fail\n.option num_threads=1\n"
    with pytest.raises(RuntimeError, match="one"):
        decks.run_all({str(tmp_path / "one"): failing}, cache=cache)
    with pytest.raises(RuntimeError, match="two"):
        decks.run_all({str(tmp_path / "two"): failing}, cache=cache)
    assert len(starts(fake_ngspice)) == 1


def test_the_cache_lasts_one_signoff_run():
    folder = decks.cache_folder({"SIGNOFF_DIR": "/p/build/signoff/dighop/spec/trim/tt_sample_3"})
    assert folder == "/p/build/signoff/dighop/run_cache"
    assert decks.cache_folder({}) is None
    assert decks.cache_folder({"SIGNOFF_DIR": "/p/elsewhere/tt"}) is None


def test_comment_lines_do_not_make_another_deck():
    body = ".option num_threads=1\nR1 a 0 1k\n.control\n* note\nop\n.endc\n"
    assert decks.deck_key("* tt temp=-20\n" + body) == decks.deck_key("* tt temp=85\n" + body)
    assert decks.deck_key("* tt\n" + body) != decks.deck_key("* tt\n" + body.replace("1k", "2k"))
    assert decks.deck_key("* tt\n" + body) != decks.deck_key("* tt\n" + body.replace("* note\n", ""
                                                                                     "tran 1n 1u\n"))
