"""trim bench: trim at 27 C by the product's procedure, then measure at the row's temperature."""
import os
import sys

from dighop import trim
from dighop.benches import decks, held

TRIM_TEMP = 27.0
FIXED_CODE = 3
# whole periods in a run, of which the last four must agree within held.SETTLED
PERIODS = 5


def deck(header, netlist, code, temp, root):
    return held.deck(header, netlist, root, FIXED_CODE, trim_code=code, temp=temp, periods=PERIODS)


def fixed_mhz(path, vdd, code):
    """Fixed-mode frequency of a settled run at a trim code."""
    _, lengths = held.periods(path, vdd, FIXED_CODE, trim_code=code)
    return 1e-6 / held.reference(lengths, count=PERIODS - 1)


def measure_all(runs, environment):
    """Run {name: (trim code, temperature)} side by side; {name: MHz}."""
    with open(environment["SIGNOFF_HEADER"]) as handle:
        header = handle.read()
    root = os.getcwd()
    folders = {name: os.path.join(environment["SIGNOFF_DIR"], name) for name in runs}
    decks.run_all({folders[name]: deck(header, environment["SIGNOFF_NETLIST"], code, temp, root)
                   for name, (code, temp) in runs.items()})
    vdd = float(environment["SIGNOFF_VDD"])
    return {name: fixed_mhz(os.path.join(folders[name], "held.txt"), vdd, runs[name][0])
            for name in runs}


def measure(name, code, temp, environment):
    return measure_all({name: (code, temp)}, environment)[name]


def main():
    environment = os.environ
    temp = float(environment["SIGNOFF_TEMP"])
    try:
        measured = measure("untrimmed_27C", trim.DEFAULT_CODE, TRIM_TEMP, environment)
        code, clipped = trim.code_for(measured)
        runs = {"trimmed": (code, temp)}
        if temp != TRIM_TEMP:
            runs["untrimmed"] = (trim.DEFAULT_CODE, temp)
        found = measure_all(runs, environment)
    except (RuntimeError, ValueError, KeyError, FileNotFoundError) as error:
        sys.exit(f"trim: {error}")
    print(f"untrimmed_27c_mhz = {measured:.5f}")
    print(f"trim_code = {code}")
    print(f"trim_code_clipped = {int(clipped)}")
    print(f"settled_within_pct = {100 * held.SETTLED:g}")
    print(f"fixed_freq_mhz = {found['trimmed']:.6g}")
    print(f"untrimmed_freq_mhz = {found.get('untrimmed', measured):.6g}")


if __name__ == "__main__":
    main()
