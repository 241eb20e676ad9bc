import json
import os
import shutil

import pytest

from dighop.benches import flow

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


@pytest.mark.parametrize("name, setup, hold", [
    ("flow_corner_slack_slow_worst.rpt", 23.6988, 0.2185),
    ("flow_corner_slack_fast_worst.rpt", 12.5, 0.305),
])
def test_worst_setup_and_hold_over_the_corners(name, setup, hold):
    slacks = flow.corner_slacks(case(name))
    assert set(slacks) == {"slow", "fast"}
    assert slacks["slow"]["setup"] != slacks["fast"]["setup"]
    assert flow.worst_slacks(slacks) == (pytest.approx(setup), pytest.approx(hold))


@pytest.mark.parametrize("name", [
    "flow_corner_slack_garbled.rpt",
    "flow_corner_slack_no_fast.rpt",
    "flow_corner_slack_no_path.rpt",
])
def test_garbled_or_short_corner_report_fails(name):
    with pytest.raises(ValueError):
        flow.corner_slacks(case(name))


def test_missing_corner_report_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        flow.corner_slacks(str(tmp_path / "6_corner_slack.rpt"))


def test_route_violations_from_the_metric(tmp_path):
    drc = tmp_path / "5_route_drc.rpt"
    drc.write_text("")
    assert flow.route_violations(case("flow_5_2_route.json"), str(drc)) == 0


def test_route_violations_need_both_files_and_agreement(tmp_path):
    drc = tmp_path / "5_route_drc.rpt"
    with pytest.raises(FileNotFoundError):
        flow.route_violations(case("flow_5_2_route.json"), str(drc))
    with pytest.raises(FileNotFoundError):
        flow.route_violations(str(tmp_path / "5_2_route.json"), case("flow_corner_slack_slow_worst.rpt"))
    # a zero count beside a report that lists something
    drc.write_text("violation type: Short\n")
    with pytest.raises(ValueError):
        flow.route_violations(case("flow_5_2_route.json"), str(drc))
    metrics = tmp_path / "no_count.json"
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors__iter:0": 3}))
    with pytest.raises(ValueError):
        flow.route_violations(str(metrics), str(drc))
    metrics.write_text("{\"detailedroute__route__drc_errors\": ")
    with pytest.raises(ValueError):
        flow.route_violations(str(metrics), str(drc))


def flow_run(root, corner_report):
    """A finished flow's reports and metrics under root, from the cases."""
    reports = flow.stage_folder(str(root), "reports")
    logs = flow.stage_folder(str(root), "logs")
    os.makedirs(reports)
    os.makedirs(logs)
    shutil.copy(case(corner_report), os.path.join(reports, "6_corner_slack.rpt"))
    open(os.path.join(reports, "5_route_drc.rpt"), "w").close()
    shutil.copy(case("flow_5_2_route.json"), os.path.join(logs, "5_2_route.json"))
    shutil.copy(case("flow_6_report.json"), os.path.join(logs, "6_report.json"))
    return logs


def test_figures_of_a_finished_run(tmp_path):
    flow_run(tmp_path, "flow_corner_slack_slow_worst.rpt")
    assert flow.figures(str(tmp_path)) == (pytest.approx(23.6988), pytest.approx(0.2185), 0)


def test_corner_report_must_agree_with_the_metrics(tmp_path):
    flow_run(tmp_path, "flow_corner_slack_fast_worst.rpt")
    with pytest.raises(ValueError):
        flow.figures(str(tmp_path))


def test_missing_final_metrics_fail(tmp_path):
    logs = flow_run(tmp_path, "flow_corner_slack_slow_worst.rpt")
    os.remove(os.path.join(logs, "6_report.json"))
    with pytest.raises(FileNotFoundError):
        flow.figures(str(tmp_path))


def test_main_exits_non_zero_without_printing_figures(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        flow.main(["--read-only", "--out", str(tmp_path)])
    assert stop.value.code not in (None, 0)
    assert "slack" not in capsys.readouterr().out


def test_flow_outputs_stay_out_of_tracked_folders_and_opt(monkeypatch):
    monkeypatch.setenv("FLOW_HOME", os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not os.path.isfile(os.path.join(os.environ["FLOW_HOME"], "Makefile")):
        pytest.skip("no flow on this machine")
    for folder in (os.path.join(flow.ROOT, "rtl", "x"), flow.ROOT, "/opt/flow_run"):
        with pytest.raises(RuntimeError):
            flow.run_flow(folder, 1, 1)


def fake_flow(root, recipe):
    """A FLOW_HOME whose Makefile's finish runs recipe in place of the flow."""
    home = root / "flow_home"
    home.mkdir()
    (home / "Makefile").write_text(f"finish:\n\t{recipe}\n")
    return str(home)


def test_flow_that_fails_or_overruns_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", fake_flow(tmp_path, "@echo stopped; exit 3"))
    with pytest.raises(RuntimeError, match="exited with"):
        flow.run_flow(str(tmp_path / "run"), 1, 60)
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nowhere"))
    with pytest.raises(RuntimeError):
        flow.run_flow(str(tmp_path / "run"), 1, 60)


def test_flow_time_out_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", fake_flow(tmp_path, "sleep 30"))
    with pytest.raises(RuntimeError, match="more than"):
        flow.run_flow(str(tmp_path / "run"), 1, 0.5)
