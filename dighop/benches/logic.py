"""logic bench: the sequencer inside the clock model, cycle by cycle against the testbench's own reference."""
import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SOURCES = ("model/dighop_model.sv", "rtl/sequencer.sv", "verif/sequencer_bench.sv")
TOP = "sequencer_bench"
FIGURES = ("failures", "checked_cycles")
# A whole run takes well under a second, so this only stops a hung tool.
TIMEOUT_S = 300


def run_folder(argv=None, description=None):
    """Folder for the simulator's files: the one given, else SIGNOFF_DIR, else the working folder."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("folder", nargs="?", help="folder for the compiled images and logs")
    folder = parser.parse_args(argv).folder or os.environ.get("SIGNOFF_DIR") or os.getcwd()
    os.makedirs(folder, exist_ok=True)
    return folder


def run_tool(command, folder, log):
    """Run one tool in folder, keep its output in log and give its standard output."""
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise RuntimeError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"{command[0]} did not finish within {TIMEOUT_S} s") from None
    with open(os.path.join(folder, log), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-5:]
        raise RuntimeError(f"{command[0]} exited with {result.returncode}, see {log}: " + " | ".join(tail))
    return result.stdout


def simulate(name, sources, top, folder, defines=()):
    """Compile sources with iverilog and run top with vvp in folder, giving what the run printed."""
    for source in sources:
        if not os.path.isfile(source):
            raise RuntimeError(f"{source} is missing")
    image = f"{name}.vvp"
    run_tool(["iverilog", "-g2012", "-s", top, "-o", image, *(f"-D{define}" for define in defines), *sources],
             folder, f"{name}.compile.log")
    return run_tool(["vvp", "-n", image], folder, f"{name}.log")


def read_figures(text, names):
    """Integer figures printed as 'name = N', each exactly once."""
    figures = {}
    for line in text.splitlines():
        for name in names:
            if not re.match(rf"{name}\b", line):
                continue
            match = re.fullmatch(rf"{name} = (\d+)", line.strip())
            if match is None:
                raise ValueError(f"garbled figure line {line!r}")
            if name in figures:
                raise ValueError(f"{name} printed twice")
            figures[name] = int(match.group(1))

    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError(f"no {' or '.join(missing)} line in the simulation's output")
    return figures


def main(argv=None):
    folder = run_folder(argv, "Sequencer checked cycle by cycle in the clock model")
    sources = [os.path.join(ROOT, source) for source in SOURCES]
    try:
        figures = read_figures(simulate(TOP, sources, TOP, folder), FIGURES)
    except (RuntimeError, ValueError) as error:
        sys.exit(f"logic: {error}")
    if figures["failures"]:
        print(f"logic: the failures are listed in {os.path.join(folder, TOP + '.log')}", file=sys.stderr)
    for name in FIGURES:
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    main()
