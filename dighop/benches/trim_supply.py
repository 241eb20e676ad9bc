"""trim_supply bench: trimmed at 27 C and 1.8 V, then the fixed-mode clock at the supply's ends."""
import os
import sys

from dighop import trim, waveform
from dighop.benches import trim as trim_bench

TRIM_VDD = 1.8
SUPPLIES = (1.62, 1.98)
TEMPS = (-20.0, 85.0)


def name(vdd, temp):
    return f"v{vdd:g}_t{temp:g}".replace("-", "m").replace(".", "p")


def figures(at_trim_mhz, found):
    """Figures from the trimmed frequency at 1.8 V and 27 C and {(vdd, temp): MHz}."""
    extremes = [found[(vdd, temp)] for vdd in SUPPLIES for temp in TEMPS]
    deviations = [100 * (found[(vdd, trim_bench.TRIM_TEMP)] / at_trim_mhz - 1) for vdd in SUPPLIES]
    result = {f"freq_mhz_{name(vdd, temp)}": found[(vdd, temp)] for vdd, temp in sorted(found)}
    result.update({
        "fixed_freq_min_mhz": min(extremes),
        "fixed_freq_max_mhz": max(extremes),
        "supply_shift_pct": deviations[1] - deviations[0],
        "supply_deviation_pct": max(abs(value) for value in deviations),
    })
    return result


def main(environment):
    try:
        result = trim_bench.trim_at_27c(environment, vdd=TRIM_VDD)
        runs = {name(vdd, temp): (result.code, temp, vdd)
                for vdd in SUPPLIES for temp in TEMPS + (trim_bench.TRIM_TEMP,)}
        if result.code not in result.measured:
            runs["at_trim"] = (result.code, trim_bench.TRIM_TEMP, TRIM_VDD)
        measured = trim_bench.measure_all(runs, environment)
        at_trim = measured.pop("at_trim", None) or result.measured[result.code]
        found = {(vdd, temp): measured[name(vdd, temp)]
                 for vdd in SUPPLIES for temp in TEMPS + (trim_bench.TRIM_TEMP,)}
    except (RuntimeError, ValueError, KeyError, FileNotFoundError) as error:
        sys.exit(f"trim_supply: {error}")
    print(f"trim_code = {result.code}")
    print(f"trim_code_clipped = {int(result.clipped)}")
    waveform.emit("trimmed_27c_1v8_mhz", at_trim)
    for key, value in figures(at_trim, found).items():
        waveform.emit(key, value)


if __name__ == "__main__":
    main(os.environ)
