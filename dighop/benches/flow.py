"""flow bench: the sequencer through the stock OpenROAD flow on sky130hd, from its own reports."""
import argparse
import json
import math
import os
import resource
import shutil
import signal
import subprocess
import sys
import time

ROOT = os.path.realpath(os.path.join(os.path.dirname(__file__), "..", ".."))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
PLATFORM = "sky130hd"
DESIGN = "sequencer"
VARIANT = "base"
CORNERS = ("slow", "fast")
# Folders that the flow writes under WORK_HOME, emptied before each run
FLOW_FOLDERS = ("logs", "objects", "reports", "results")
TIMEOUT_S = 480
# The corner report prints four decimals, the metrics the full figure
AGREE_NS = 1e-3
# What the timer returns for a check that no path reaches
NO_PATH_NS = 1e20


def stage_folder(work, kind):
    return os.path.join(work, kind, PLATFORM, DESIGN, VARIANT)


def read_metrics(path):
    """The flow's metrics of one stage, {name: value}."""
    if not os.path.isfile(path):
        raise FileNotFoundError(f"no metrics {path}")
    with open(path) as handle:
        try:
            metrics = json.load(handle)
        except json.JSONDecodeError as error:
            raise ValueError(f"{path} is not JSON: {error}") from error
    if not isinstance(metrics, dict):
        raise ValueError(f"{path} holds no metrics")
    return metrics


def metric(metrics, name, path):
    if name not in metrics:
        raise ValueError(f"{path} has no {name}")
    value = metrics[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{path}: {name} = {value!r} is no number")
    return value


def corner_slacks(path, corners=CORNERS):
    """{corner: {"setup": ns, "hold": ns}} from the flow's corner report (flow/corner_slack.tcl)."""
    if not os.path.isfile(path):
        raise FileNotFoundError(f"no corner report {path}")
    found = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            words = text.split()
            if len(words) != 3 or words[1] not in ("setup", "hold"):
                raise ValueError(f"{path}:{number}: unread line {text!r}")
            corner, check, figure = words
            try:
                slack = float(figure)
            except ValueError:
                raise ValueError(f"{path}:{number}: {figure!r} is no slack") from None
            if not math.isfinite(slack) or abs(slack) >= NO_PATH_NS:
                raise ValueError(f"{path}:{number}: no {check} path at {corner} ({figure})")
            if check in found.get(corner, {}):
                raise ValueError(f"{path}:{number}: {corner} {check} given twice")
            found.setdefault(corner, {})[check] = slack
    for corner in corners:
        for check in ("setup", "hold"):
            if check not in found.get(corner, {}):
                raise ValueError(f"{path} has no {check} slack at corner {corner}")
    return {corner: found[corner] for corner in corners}


def worst_slacks(slacks):
    """(setup, hold): the least of each over the corners."""
    return (min(figures["setup"] for figures in slacks.values()),
            min(figures["hold"] for figures in slacks.values()))


def check_against_metrics(setup, hold, metrics, path):
    """The worst slacks must be the flow's own worst over all corners, as its metrics give."""
    for name, figure in (("finish__timing__setup__ws", setup), ("finish__timing__hold__ws", hold)):
        value = metric(metrics, name, path)
        if abs(value - figure) > AGREE_NS:
            raise ValueError(f"{path}: {name} = {value} but the corner report's worst is {figure}")


def route_violations(metrics_path, drc_path):
    """Violations after the last detailed route: its metric, with the router's DRC report as witness."""
    metrics = read_metrics(metrics_path)
    count = metric(metrics, "detailedroute__route__drc_errors", metrics_path)
    if count != int(count) or count < 0:
        raise ValueError(f"{metrics_path}: detailedroute__route__drc_errors = {count} is no count")
    if not os.path.isfile(drc_path):
        raise FileNotFoundError(f"no detailed-route DRC report {drc_path}")
    with open(drc_path) as handle:
        listed = bool(handle.read().strip())
    if listed != (count > 0):
        raise ValueError(f"{metrics_path} gives {int(count)} violations but {drc_path} is "
                         f"{'not ' if listed else ''}empty")
    return int(count)


def figures(work):
    """(setup_slack_ns, hold_slack_ns, route_violations) of a finished flow under work."""
    reports = stage_folder(work, "reports")
    logs = stage_folder(work, "logs")
    slacks = corner_slacks(os.path.join(reports, "6_corner_slack.rpt"))
    setup, hold = worst_slacks(slacks)
    final_path = os.path.join(logs, "6_report.json")
    check_against_metrics(setup, hold, read_metrics(final_path), final_path)
    violations = route_violations(os.path.join(logs, "5_2_route.json"),
                                  os.path.join(reports, "5_route_drc.rpt"))
    return setup, hold, violations


def within(path, folder):
    folder = os.path.realpath(folder)
    return path == folder or path.startswith(folder.rstrip(os.sep) + os.sep)


def children(pid):
    """Ids of the processes whose parent is pid, from /proc."""
    found = []
    for name in os.listdir("/proc"):
        if not name.isdigit():
            continue
        try:
            with open(f"/proc/{name}/stat") as handle:
                fields = handle.read().rsplit(")", 1)[1].split()
        except (OSError, IndexError):
            continue
        if int(fields[1]) == pid:
            found.append(int(name))
    return found


def signal_quietly(pid, number):
    try:
        os.kill(pid, number)
    except ProcessLookupError:
        pass


def stop_tree(pid):
    """Kill pid and every process below it, by id: each is stopped first, so none starts another."""
    tree, pending = [], [pid]
    while pending:
        current = pending.pop()
        signal_quietly(current, signal.SIGSTOP)
        tree.append(current)
        pending.extend(child for child in children(current) if child not in tree)
    for current in reversed(tree):
        signal_quietly(current, signal.SIGKILL)


def run_flow(work, cores, timeout):
    """make finish with every output under work; (wall s, CPU s). Raises on failure or time-out."""
    if cores < 1:
        raise RuntimeError(f"NUM_CORES of {cores}")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise RuntimeError("FLOW_HOME names no OpenROAD-flow-scripts flow folder")
    work = os.path.realpath(work)
    for folder in ("/opt", os.path.realpath(flow_home)):
        if within(work, folder):
            raise RuntimeError(f"{work} is inside {folder}: the flow's outputs go elsewhere")
    if within(work, ROOT) and not within(work, os.path.join(ROOT, "build")):
        raise RuntimeError(f"{work} is inside the repository's tracked folders: use build/ or another folder")
    os.makedirs(work, exist_ok=True)
    for name in FLOW_FOLDERS:
        shutil.rmtree(os.path.join(work, name), ignore_errors=True)
    command = ["make", "-f", os.path.join(flow_home, "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"FLOW_VARIANT={VARIANT}", f"NUM_CORES={cores}", "finish"]
    log_path = os.path.join(work, "flow.log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with open(log_path, "w") as log:
        log.write(" ".join(command) + "\n")
        log.flush()
        # make stays in this process group, so that a caller who stops the group stops it too
        process = subprocess.Popen(command, cwd=work, stdout=log, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL)
        try:
            code = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            stop_tree(process.pid)
            process.wait()
            raise RuntimeError(f"the flow took more than {timeout} s; see {log_path}") from None
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if code != 0:
        with open(log_path) as handle:
            tail = "".join(handle.readlines()[-15:])
        raise RuntimeError(f"the flow exited with {code}; see {log_path}\n{tail}")
    return wall, cpu


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", help="run folder (default: $SIGNOFF_DIR, else build/flow)")
    parser.add_argument("--cores", type=int, default=1, help="NUM_CORES of the flow")
    parser.add_argument("--timeout", type=float, default=TIMEOUT_S, help="seconds before the flow is stopped")
    parser.add_argument("--read-only", action="store_true", help="read the figures of a finished run")
    args = parser.parse_args(argv)
    work = os.path.abspath(args.out or os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow"))
    try:
        if not args.read_only:
            wall, cpu = run_flow(work, args.cores, args.timeout)
            print(f"flow: make finish in {work}: {wall:.0f} s wall, {cpu:.0f} s CPU", file=sys.stderr)
        setup, hold, violations = figures(work)
    except (RuntimeError, ValueError, OSError) as error:
        sys.exit(f"flow: {error}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    main()
