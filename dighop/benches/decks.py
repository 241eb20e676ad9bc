"""Decks of the command benches: the corner's header, the cells, and a stimulus from benches/."""
import os
import re
import subprocess


def compose(header, netlist, template, root):
    """A whole deck from the header text, the cell netlist's path and a stimulus file."""
    with open(os.path.join(root, template)) as handle:
        stimulus = handle.read()
    if "$ROOT" not in stimulus and ".include" not in stimulus:
        raise ValueError(f"{template} includes no cells")
    return header + f"\n.include {netlist}\n" + stimulus.replace("$ROOT", root)


def start(folder, deck):
    """Write a deck into its own folder and start ngspice on it."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(deck)
    log = open(os.path.join(folder, "run.log"), "w")
    return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                            stderr=subprocess.STDOUT), log


# ngspice goes on after these, with the part that failed left out
SILENT_FAILURES = ("Cannot open shared library", "failed to load")


def run_all(jobs):
    """Run decks side by side, {folder: deck}, and fail when any ngspice run fails."""
    started = {folder: start(folder, deck) for folder, deck in jobs.items()}
    failed = []
    for folder, (process, log) in started.items():
        if process.wait() != 0:
            failed.append(f"{folder} (exit {process.returncode})")
        log.close()
        with open(os.path.join(folder, "run.log"), errors="replace") as handle:
            text = handle.read()
        found = [message for message in SILENT_FAILURES if message in text]
        if found:
            failed.append(f"{folder} ({found[0]})")
    if failed:
        raise RuntimeError("ngspice failed in " + ", ".join(failed))


def at_code(header, netlist, template, code, temp, root):
    """A deck from a stimulus with one '.param trim_code=' line, at a trim code and temperature."""
    header, count = re.subn(r"^\.temp\s+\S+\s*$", f".temp {temp:g}", header, flags=re.M)
    if count != 1:
        raise ValueError(f"the header holds {count} .temp lines, one expected")
    with open(os.path.join(root, template)) as handle:
        stimulus = handle.read()
    stimulus, count = re.subn(r"^\.param trim_code=\d+$", f".param trim_code={code}", stimulus,
                              flags=re.M)
    if count != 1:
        raise ValueError(f"{template} must hold one '.param trim_code=' line")
    return header + f"\n.include {netlist}\n" + stimulus.replace("$ROOT", root)
