"""Decks of the command benches: the corner's header, the cells, and a stimulus from benches/."""
import fcntl
import hashlib
import os
import re
import shutil
import subprocess
import sys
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


# Several benches simulate the same deck at a corner (the eight held codes at trim code 16,
# the trim at 27 C), so within one sign-off run a deck is simulated once. Two decks are the
# same when their text is, with each file they name replaced by its contents, and the files
# those name in turn. A reused run's folder gets the first run's outputs and REUSED_FILE.
REUSED_FILE = "reused_from.txt"
PATH_TOKEN = re.compile(r"""(?<![\w.$])(/[^\s"'(){}]+)""")
INCLUDE_LINE = re.compile(r"""^\s*\.(?:include|inc|lib)\s+["']?([^\s"']+)""", re.M | re.I)
_file_keys = {}
COMMENT_LINE = re.compile(r"^\s*\*.*\n?", re.M)


def file_key(path, seen=()):
    """Hash of a file's contents, without the comment lines of a text file, and of every file
    it includes."""
    path = os.path.realpath(path)
    stat = os.stat(path)
    memo = (path, stat.st_mtime_ns, stat.st_size)
    if memo not in _file_keys:
        with open(path, "rb") as handle:
            content = handle.read()
        included = []
        if b"\0" not in content[:4096]:
            text = COMMENT_LINE.sub("", content.decode(errors="replace"))
            content = text.encode()
            for name in INCLUDE_LINE.findall(text):
                name = os.path.join(os.path.dirname(path), name)
                if os.path.isfile(name):
                    included.append(name)
        _file_keys[memo] = (hashlib.sha256(content).hexdigest(), included)
    own, included = _file_keys[memo]
    digest = hashlib.sha256(own.encode())
    for name in included:
        if os.path.realpath(name) not in seen + (path,):
            digest.update(file_key(name, seen + (path,)).encode())
    return digest.hexdigest()


def deck_key(deck):
    """Hash of a deck, without its comment lines, with every file that it names by absolute
    path read in."""
    def content(match):
        path = match.group(1)
        return file_key(path) if os.path.isfile(path) else path
    text = COMMENT_LINE.sub("", deck)
    return hashlib.sha256(PATH_TOKEN.sub(content, text).encode()).hexdigest()


def cache_folder(environment=os.environ):
    """The run cache of the sign-off run that a bench is part of, or None outside one.

    signoff empties build/signoff/NAME/ at the start of every run, and benches work under
    its spec/ folder, so a cache there lasts exactly one run.
    """
    work = environment.get("SIGNOFF_DIR")
    if not work:
        return None
    parts = os.path.abspath(work).split(os.sep)
    if "spec" not in parts:
        print(f"decks: {work} is not under a run's spec/ folder, so no run is reused",
              file=sys.stderr)
        return None
    index = len(parts) - 1 - parts[::-1].index("spec")
    return os.path.join(os.sep.join(parts[:index]), "run_cache")


class Runs:
    """ngspice runs of one bench, each started in its own folder once a slot is free."""

    def __init__(self, cache=None):
        self.queued = []
        self.running = {}
        self.finished = {}
        self.cache = cache if cache is not None else cache_folder()
        self.keys = {}

    def submit(self, folder, deck, first=False):
        """Queue a deck; first puts it ahead of the runs already queued."""
        if not ONE_THREAD.search(deck):
            raise ValueError(f"the deck for {folder} sets no '.option num_threads=1'")
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, "run.sp"), "w") as handle:
            handle.write(deck)
        if self.cache:
            self.keys[folder] = deck_key(deck)
        if first:
            self.queued.insert(0, folder)
        else:
            self.queued.append(folder)

    def entry(self, folder):
        return os.path.join(self.cache, self.keys[folder])

    def reuse(self, folder):
        """Take a finished run of the same deck from the cache; False when there is none."""
        entry = self.entry(folder)
        if not os.path.isfile(os.path.join(entry, "exit")):
            return False
        with open(os.path.join(entry, "exit")) as handle:
            code = int(handle.read())
        with open(os.path.join(entry, "origin")) as handle:
            origin = handle.read().strip()
        for name in os.listdir(os.path.join(entry, "files")):
            shutil.copy2(os.path.join(entry, "files", name), os.path.join(folder, name))
        with open(os.path.join(folder, REUSED_FILE), "w") as handle:
            handle.write(f"{origin}\n")
        with open(os.path.join(folder, CPU_FILE), "w") as handle:
            handle.write("0.00\n")
        self.finished[folder] = code
        return True

    def store(self, folder, code):
        """Keep a finished run's outputs for the decks that repeat it."""
        entry = self.entry(folder)
        partial = entry + ".partial"
        shutil.rmtree(partial, ignore_errors=True)
        os.makedirs(os.path.join(partial, "files"))
        for name in os.listdir(folder):
            path = os.path.join(folder, name)
            if name not in ("run.sp", CPU_FILE) and os.path.isfile(path):
                shutil.copy2(path, os.path.join(partial, "files", name))
        with open(os.path.join(partial, "origin"), "w") as handle:
            handle.write(f"{folder}\n")
        with open(os.path.join(partial, "exit"), "w") as handle:
            handle.write(f"{code}\n")
        os.rename(partial, entry)

    def claim(self, folder):
        """The cache entry's lock, 'reused' when the run was taken from it, or None while
        another bench is running the same deck."""
        if not self.cache:
            return "none"
        os.makedirs(self.cache, exist_ok=True)
        if self.reuse(folder):
            return "reused"
        handle = open(self.entry(folder) + ".lock", "w")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.close()
            return None
        if self.reuse(folder):
            handle.close()
            return "reused"
        return handle

    def step(self):
        for folder in list(self.queued):
            claim = self.claim(folder)
            if claim is None:
                continue
            if claim == "reused":
                self.queued.remove(folder)
                continue
            slot = take_slot()
            if slot is None:
                if claim != "none":
                    claim.close()
                break
            self.queued.remove(folder)
            log = open(os.path.join(folder, "run.log"), "w")
            process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                       stderr=subprocess.STDOUT)
            self.running[folder] = (process, log, slot, claim)
        for folder, (process, log, slot, claim) in list(self.running.items()):
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid == 0:
                continue
            process.returncode = os.waitstatus_to_exitcode(status)
            log.close()
            slot.close()
            with open(os.path.join(folder, CPU_FILE), "w") as handle:
                handle.write(f"{usage.ru_utime + usage.ru_stime:.2f}\n")
            if claim != "none":
                self.store(folder, process.returncode)
                claim.close()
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


def run_all(jobs, cache=None):
    """Run decks, {folder: deck}, in order as slots free up, and fail when any run fails."""
    runs = Runs(cache)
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
