import os
import subprocess
import sys

import pytest

from dighop.benches import logic, reset

ROOT = os.path.join(os.path.dirname(__file__), "..")

BENCH_OUTPUT = """\
FAIL at 131.200 us: DIS rising: t 0011111, reference 0001111
FAIL at 131.298 us: stop: t 0011111 while stopped, code 3 expected
failures = 2
checked_cycles = 2181
"""


def fake_tools(folder, monkeypatch, vvp_output, vvp_status=0, iverilog_status=0):
    """iverilog and vvp stand-ins on PATH, printing vvp_output and exiting with the given codes."""
    tools = folder / "tools"
    tools.mkdir()
    (tools / "printed.txt").write_text(vvp_output)
    (tools / "iverilog").write_text(f"#!/bin/sh\necho 'syntax error' >&2\nexit {iverilog_status}\n")
    (tools / "vvp").write_text(f"#!/bin/sh\ncat '{tools / 'printed.txt'}'\nexit {vvp_status}\n")
    for tool in ("iverilog", "vvp"):
        (tools / tool).chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")


def run_main(module, folder, capsys):
    """Exit status and standard output of a bench's main."""
    try:
        module.main([str(folder)])
        status = 0
    except SystemExit as stop:
        status = stop.code
    return status, capsys.readouterr().out


def test_figures_are_read_from_the_bench_output():
    figures = logic.read_figures(BENCH_OUTPUT, logic.FIGURES)
    assert figures == {"failures": 2, "checked_cycles": 2181}


@pytest.mark.parametrize("text", [
    "failures = 0\n",
    "checked_cycles = 2181\n",
    "FAIL at 1.000 us: ramp\n",
    "",
])
def test_a_missing_figure_fails(text):
    with pytest.raises(ValueError, match="no "):
        logic.read_figures(text, logic.FIGURES)


@pytest.mark.parametrize("line", [
    "failures = none",
    "failures: 0",
    "failures = 0 of 2181",
    "failures = -1",
    "failures=0",
])
def test_a_garbled_figure_fails(line):
    with pytest.raises(ValueError, match="garbled"):
        logic.read_figures(f"{line}\nchecked_cycles = 2181\n", logic.FIGURES)


def test_a_figure_printed_twice_fails():
    with pytest.raises(ValueError, match="twice"):
        logic.read_figures(BENCH_OUTPUT + "failures = 0\n", logic.FIGURES)


def test_bench_prints_the_simulated_figures(tmp_path, monkeypatch, capsys):
    fake_tools(tmp_path, monkeypatch, BENCH_OUTPUT)
    status, out = run_main(logic, tmp_path / "run", capsys)
    assert status == 0
    assert out == "failures = 2\nchecked_cycles = 2181\n"


@pytest.mark.parametrize("output, vvp_status, iverilog_status", [
    ("failures = 0\nchecked_cycles = 2181\n", 1, 0),
    ("failures = 0\nchecked_cycles = 2181\n", 0, 1),
    ("checked_cycles = 2181\n", 0, 0),
    ("failures = O\nchecked_cycles = 2181\n", 0, 0),
    ("", 0, 0),
])
def test_bench_fails_without_a_clean_run(tmp_path, monkeypatch, capsys, output, vvp_status, iverilog_status):
    fake_tools(tmp_path, monkeypatch, output, vvp_status, iverilog_status)
    status, out = run_main(logic, tmp_path / "run", capsys)
    assert status not in (0, None)
    assert out == ""


def test_bench_fails_without_the_simulator(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    status, out = run_main(logic, tmp_path / "run", capsys)
    assert "not installed" in str(status)
    assert out == ""


def reset_tree(folder, monkeypatch, netlist=True):
    """Empty stand-ins for the reset bench's sources under folder."""
    for path in (reset.BENCH, "rtl/sequencer.sv", "pdk/" + reset.CELL_MODELS + "/primitives.v",
                 "pdk/" + reset.CELL_MODELS + "/sky130_fd_sc_hd.v") + ((reset.NETLIST,) if netlist else ()):
        (folder / path).parent.mkdir(parents=True, exist_ok=True)
        (folder / path).write_text("")
    monkeypatch.setattr(logic, "ROOT", str(folder))
    monkeypatch.setenv("PDK_ROOT", str(folder / "pdk"))


def test_reset_adds_up_rtl_and_gates(tmp_path, monkeypatch, capsys):
    reset_tree(tmp_path, monkeypatch)
    fake_tools(tmp_path, monkeypatch, "UNKNOWN at 20 ns: t = xxxxxxx\nunknown_outputs = 7\n")
    status, out = run_main(reset, tmp_path / "run", capsys)
    assert status == 0
    assert out == "unknown_outputs = 14\n"


@pytest.mark.parametrize("output, vvp_status", [
    ("unknown_outputs = 0\n", 2),
    ("unknown_outputs = ?\n", 0),
    ("all known\n", 0),
])
def test_reset_fails_without_a_clean_run(tmp_path, monkeypatch, capsys, output, vvp_status):
    reset_tree(tmp_path, monkeypatch)
    fake_tools(tmp_path, monkeypatch, output, vvp_status)
    status, out = run_main(reset, tmp_path / "run", capsys)
    assert status not in (0, None)
    assert out == ""


def test_reset_fails_without_the_netlist(tmp_path, monkeypatch, capsys):
    reset_tree(tmp_path, monkeypatch, netlist=False)
    fake_tools(tmp_path, monkeypatch, "unknown_outputs = 0\n")
    status, out = run_main(reset, tmp_path / "run", capsys)
    assert "make synth" in str(status)
    assert out == ""


def test_both_benches_pass_on_the_rtl(tmp_path):
    # The reset bench also simulates build/sequencer/sequencer_hd.v, which make synth builds.
    figures = {}
    for bench, names in ((logic, logic.FIGURES), (reset, ("unknown_outputs",))):
        result = subprocess.run([sys.executable, "-m", bench.__name__, str(tmp_path)], cwd=ROOT,
                                capture_output=True, text=True, timeout=600)
        assert result.returncode == 0, result.stderr
        figures.update(logic.read_figures(result.stdout, names))
    assert figures["failures"] == 0
    assert figures["checked_cycles"] >= 2000
    assert figures["unknown_outputs"] == 0
