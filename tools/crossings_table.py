"""Results tables of the crossings, from the runs that `make crossings` left in build/crossings.

Writes doc/crossings_results.rst (generated; edit this script, not that file).
"""
import argparse
import math
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from dighop import runs, trim  # noqa: E402

BLOCKS = {
    "vtoi_loop": "V-to-I", "dac": "Trim DAC", "comp_hi_noise": "comp_hi",
    "comp_lo_noise": "comp_lo", "bank_steps": "Bank", "startup": "Control", "jitter": "Whole clock",
}
EXTRACTED = ("comp_hi_noise", "comp_lo_noise", "bank_steps")
TRIM_CORNERS = ("ss_cold_low", "ff_hot_low_vdd", "poly_high_nd_low", "poly_low_nd_high",
                "ss_cold_poly_high_nd_low", "ff_hot_poly_low_nd_high")
REFERENCES = ("tt", "ss_cold", "ff_hot")


# configurations whose rows the runs judge: the crossings' own, and comp_lo's for its reference
CONFIGS = ("crossings/dighop_crossings.toml", "signoff/dighop_comp_lo.toml")


def limits():
    """Every row's limits, from the configurations and the files they include."""
    found = {}
    for path in CONFIGS:
        with open(os.path.join(ROOT, path), "rb") as handle:
            config = tomllib.load(handle)
        rows = config.get("spec", [])
        if config.get("include"):
            with open(os.path.join(ROOT, config["include"]), "rb") as handle:
                rows = tomllib.load(handle).get("spec", []) + rows
        for row in rows:
            found.setdefault(row["name"], row)
    return found


def values(folder):
    return runs.read_values(os.path.join(folder, "spec"))


def printed(folder, bench, corner):
    return runs.read_printed(os.path.join(folder, "spec", bench, corner, "command.log"))


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts) or "none"


def verdict(row, value):
    low, high = row.get("min", -math.inf), row.get("max", math.inf)
    if low <= value <= high:
        return "met"
    return "missed (stretch)" if row.get("stretch") else "**missed**"


def list_table(header, lines):
    text = [".. list-table::", "   :header-rows: 1", ""]
    for line in [header] + lines:
        text.append(f"   * - {line[0]}")
        text += [f"     - {cell}" for cell in line[1:]]
    return "\n".join(text)


def block_table(crossings, rows):
    lines = []
    for name in sorted(os.listdir(crossings)):
        bench, _, corner = name.partition(".")
        if bench not in BLOCKS or not os.path.isdir(os.path.join(crossings, name)):
            continue
        for record in values(os.path.join(crossings, name)):
            row = rows[record["row"]]
            value = float(record["value"])
            lines.append([BLOCKS[bench], bench, corner, record["row"],
                          f"{value:.4g} {record['unit']}".strip(), limit_text(row),
                          verdict(row, value), "extracted" if bench in EXTRACTED else "schematic"])
    if not lines:
        raise ValueError(f"{crossings}: no block runs")
    return list_table(["Block", "Bench", "Corner", "Row", "Figure", "Limit", "Verdict", "Netlist"],
                      lines)


def exact_code(untrimmed_mhz):
    """The procedure's code before rounding."""
    scaled = 1e3 / untrimmed_mhz - trim.DELAY_NS
    wanted = 1e3 / trim.aim_mhz() - trim.DELAY_NS
    return trim.units(trim.DEFAULT_CODE) * scaled / wanted - trim.BASE_UNITS


def trim_table(crossings, rows):
    lines = []
    for corner in TRIM_CORNERS + REFERENCES:
        folder = os.path.join(crossings, f"trim.{corner}")
        found = [record for record in values(folder) if record["row"] == "trimmed_frequency"]
        if len(found) != 3:
            raise ValueError(f"{folder}: {len(found)} trimmed figures, one for each of 3 temperatures")
        figures = printed(folder, "trim", f"{corner}_temp_27")
        frequencies = sorted(float(record["value"]) for record in found)
        worst = all(verdict(rows["trimmed_frequency"], value) == "met" for value in frequencies)
        lines.append([corner + (" (sign-off corner)" if corner in REFERENCES else ""),
                      f"{figures['untrimmed_27c_mhz']:.4f}",
                      f"{exact_code(figures['untrimmed_27c_mhz']):.2f}", f"{figures['trim_code']:.0f}",
                      f"{frequencies[0]:.4f} to {frequencies[-1]:.4f}",
                      "met" if worst else "**missed**"])
    return list_table(["Corner", "Untrimmed at 27 C (MHz)", "Exact code", "Code",
                       "Trimmed, -20 to 85 C (MHz)", "Verdict"], lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--crossings", default=os.path.join(ROOT, "build", "crossings"))
    parser.add_argument("--run", required=True, help="name of the run, for the document")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "crossings_results.rst"))
    args = parser.parse_args()
    try:
        rows = limits()
        blocks = block_table(args.crossings, rows)
        trims = trim_table(args.crossings, rows)
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"crossings_table: {error}")
    with open(args.out, "w") as handle:
        handle.write(f""".. Generated by tools/crossings_table.py; edit the script, not this file.

Every figure below comes from {args.run}.

{blocks}

Trim
~~~~

{trims}
""")
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
