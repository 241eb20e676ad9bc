"""trim bench: the product's two-step trim at 27 C, then the trimmed clock at the row's temperature."""
import os
import sys

from dighop import trim
from dighop.benches import decks, held

TRIM_TEMP = 27.0
FIXED_CODE = 3
# whole periods in a run, of which the last three must agree within held.SETTLED, as in every held run
PERIODS = 4


def deck(header, netlist, code, temp, root, vdd=None):
    return held.deck(header, netlist, root, FIXED_CODE, trim_code=code, temp=temp, periods=PERIODS,
                     vdd=vdd)


def fixed_mhz(path, vdd, code):
    """Fixed-mode frequency of a settled run at a trim code."""
    _, lengths = held.periods(path, vdd, FIXED_CODE, trim_code=code)
    return 1e-6 / held.reference(lengths, count=PERIODS - 1)


def measure_all(runs, environment):
    """Run {name: (trim code, temperature[, supply])} side by side; {name: MHz}.

    Without a supply a run takes the corner's.
    """
    with open(environment["SIGNOFF_HEADER"]) as handle:
        header = handle.read()
    root = os.getcwd()
    corner_vdd = float(environment["SIGNOFF_VDD"])
    supplies = {name: (run[2] if len(run) > 2 else None) for name, run in runs.items()}
    folders = {name: os.path.join(environment["SIGNOFF_DIR"], name) for name in runs}
    decks.run_all({folders[name]: deck(header, environment["SIGNOFF_NETLIST"], run[0], run[1], root,
                                       supplies[name])
                   for name, run in runs.items()})
    return {name: fixed_mhz(os.path.join(folders[name], "held.txt"),
                            supplies[name] or corner_vdd, runs[name][0])
            for name in runs}


def measure(name, code, temp, environment):
    return measure_all({name: (code, temp)}, environment)[name]


def trim_at_27c(environment, prefix="trim_27C", vdd=None):
    """The product's two-step trim at 27 C; a trim.Trim with the code and its measurements."""
    return trim.two_step(lambda code: measure_all(
        {f"{prefix}_code{code}": (code, TRIM_TEMP, vdd)}, environment)[f"{prefix}_code{code}"])


def mismatch_sample(environment):
    """True for a mismatch sample, whose seed signoff sets; the nominal run has none."""
    return bool(environment.get("SIGNOFF_SEED", "").strip())


def main():
    environment = os.environ
    temp = float(environment["SIGNOFF_TEMP"])
    try:
        result = trim_at_27c(environment)
        found = {}
        if temp == TRIM_TEMP and result.code in result.measured:
            found["trimmed"] = result.measured[result.code]
        runs = {}
        if "trimmed" not in found:
            runs["trimmed"] = (result.code, temp)
        # a sample is judged on its trimmed frequency alone
        if temp != TRIM_TEMP and not mismatch_sample(environment):
            runs["untrimmed"] = (trim.DEFAULT_CODE, temp)
        found.update(measure_all(runs, environment) if runs else {})
    except (RuntimeError, ValueError, KeyError, FileNotFoundError) as error:
        sys.exit(f"trim: {error}")
    measured = result.measured[trim.DEFAULT_CODE]
    print(f"untrimmed_27c_mhz = {measured:.5f}")
    for code, value in sorted(result.measured.items()):
        if code != trim.DEFAULT_CODE:
            print(f"second_27c_mhz = {value:.5f}")
            print(f"second_code = {code}")
    print(f"trim_code = {result.code}")
    print(f"trim_code_clipped = {int(result.clipped)}")
    print(f"settled_within_pct = {100 * held.SETTLED:g}")
    print(f"fixed_freq_mhz = {found['trimmed']:.6g}")
    if temp == TRIM_TEMP:
        print(f"untrimmed_freq_mhz = {measured:.6g}")
    elif "untrimmed" in found:
        print(f"untrimmed_freq_mhz = {found['untrimmed']:.6g}")


if __name__ == "__main__":
    main()
