"""Decks of the command benches: the corner's header, the cells, and a stimulus from benches/."""
import fcntl
import os
import re
import subprocess
import tempfile
import time


def compose(header, netlist, template, root):
    """A whole deck from the header text, the cell netlist's path and a stimulus file."""
    with open(os.path.join(root, template)) as handle:
        stimulus = handle.read()
    if "$ROOT" not in stimulus and ".include" not in stimulus:
        raise ValueError(f"{template} includes no cells")
    return header + f"\n.include {netlist}\n" + stimulus.replace("$ROOT", root)


# One ngspice run a core across every bench of a sign-off run. signoff runs several command
# benches at once and each starts up to nine decks, so a run takes one of these slots (a lock
# file) for as long as it lasts, to keep the cores from being oversubscribed.
SLOTS = os.cpu_count() or 1
SLOT_FOLDER = os.path.join(tempfile.gettempdir(), "dighop-ngspice-slots")
POLL_S = 0.2

# ngspice goes on after these, with the part that failed left out
SILENT_FAILURES = ("Cannot open shared library", "failed to load")

# A slot is one core, so every deck must keep ngspice to one thread: built with OpenMP, it
# otherwise starts a second thread that spins beside the first and doubles the CPU time.
ONE_THREAD = re.compile(r"^\.options?\b.*\bnum_threads=1\b", re.M | re.I)
# CPU seconds (user plus sys) of each run, written beside its log
CPU_FILE = "cpu_s.txt"


def take_slot():
    """A free slot's locked file, or None when every slot is taken."""
    os.makedirs(SLOT_FOLDER, exist_ok=True)
    for index in range(SLOTS):
        handle = open(os.path.join(SLOT_FOLDER, f"slot{index}"), "w")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            return handle
        except BlockingIOError:
            handle.close()
    return None


class Runs:
    """ngspice runs of one bench, each started in its own folder once a slot is free."""

    def __init__(self):
        self.queued = []
        self.running = {}
        self.finished = {}

    def submit(self, folder, deck, first=False):
        """Queue a deck; first puts it ahead of the runs already queued."""
        if not ONE_THREAD.search(deck):
            raise ValueError(f"the deck for {folder} sets no '.option num_threads=1'")
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, "run.sp"), "w") as handle:
            handle.write(deck)
        if first:
            self.queued.insert(0, folder)
        else:
            self.queued.append(folder)

    def step(self):
        while self.queued:
            slot = take_slot()
            if slot is None:
                break
            folder = self.queued.pop(0)
            log = open(os.path.join(folder, "run.log"), "w")
            process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                       stderr=subprocess.STDOUT)
            self.running[folder] = (process, log, slot)
        for folder, (process, log, slot) in list(self.running.items()):
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid == 0:
                continue
            process.returncode = os.waitstatus_to_exitcode(status)
            log.close()
            slot.close()
            with open(os.path.join(folder, CPU_FILE), "w") as handle:
                handle.write(f"{usage.ru_utime + usage.ru_stime:.2f}\n")
            self.finished[folder] = process.returncode
            del self.running[folder]

    def wait(self, folders):
        """Run until the given folders are done, and fail when any of their runs failed."""
        folders = list(folders)
        unknown = [folder for folder in folders
                   if folder not in self.queued and folder not in self.running
                   and folder not in self.finished]
        if unknown:
            raise ValueError(f"no run was submitted in {', '.join(unknown)}")
        while True:
            self.step()
            if all(folder in self.finished for folder in folders):
                break
            time.sleep(POLL_S)
        failed = []
        for folder in folders:
            if self.finished[folder] != 0:
                failed.append(f"{folder} (exit {self.finished[folder]})")
                continue
            with open(os.path.join(folder, "run.log"), errors="replace") as handle:
                text = handle.read()
            found = [message for message in SILENT_FAILURES if message in text]
            if found:
                failed.append(f"{folder} ({found[0]})")
        if failed:
            raise RuntimeError("ngspice failed in " + ", ".join(failed))


def run_all(jobs):
    """Run decks, {folder: deck}, in order as slots free up, and fail when any run fails."""
    runs = Runs()
    for folder, deck in jobs.items():
        runs.submit(folder, deck)
    runs.wait(jobs)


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
