"""Datasheet tables and plots, and the README's Results table, from a sign-off run's outputs.

Writes doc/datasheet_figures.rst (generated; edit this script, not that file), the plots in
doc/img and the README's Results table between its two markers, from the folders that
`signoff run` left under build/signoff.
"""
import argparse
import os
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from dighop import runs, spectrum  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
CONFIGS = ("dighop", "dighop_bank", "dighop_comp_hi", "dighop_comp_lo")
TEMPS = (-20, 27, 85)

# what each bench simulates
SOURCES = {
    "model": "model",
    "logic": "RTL",
    "reset": "RTL and gates",
    "flow": "routed layout",
    "dac": "schematic",
    "vtoi_loop": "schematic",
    "bank_steps": "extracted bank",
    "comp_hi_noise": "extracted comp_hi",
    "comp_lo_noise": "extracted comp_lo",
}
CORE = "extracted core"


def rows_of(config):
    """[[spec]] rows of a configuration and the files it includes, in order."""
    with open(os.path.join(ROOT, "signoff", f"{config}.toml"), "rb") as handle:
        own = tomllib.load(handle)
    rows = []
    included = own.get("include")
    if included:
        with open(os.path.join(ROOT, included), "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    return rows + own.get("spec", [])


def values_of(run, config):
    found = {}
    for record in runs.read_values(os.path.join(run, config, "spec")):
        found.setdefault(record["row"], []).append(record)
    return found


def printed(run, config, bench, corner):
    """Every 'name = number' line that a bench printed at a corner."""
    folder = os.path.join(run, config, "spec", bench, corner)
    for log in ("command.log", "post.log"):
        if os.path.exists(os.path.join(folder, log)):
            return runs.read_printed(os.path.join(folder, log))
    raise FileNotFoundError(f"{folder}: no log of the bench")


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return " and ".join(parts) or "none"


def number(value):
    return f"{float(value):.5g}"


def is_sampled(record):
    """A mismatch sample, or a statistic over samples ("tt, sigma of 20 samples")."""
    return "sample" in record["where"]


def corner_text(records, corner):
    values = [float(record["value"]) for record in records
              if record["where"].split()[0] == corner and not is_sampled(record)]
    if not values:
        return "–"
    if len(values) == 1:
        return number(values[0])
    return f"{number(min(values))} to {number(max(values))}"


def samples_text(records):
    """Range of a row's mismatch samples, or its statistic, with the corner they ran at."""
    sampled = [record for record in records if is_sampled(record)]
    if not sampled:
        return ""
    if len(sampled) == 1 and "," in sampled[0]["where"]:
        return f"{sampled[0]['where']}: {number(sampled[0]['value'])}"
    corners = sorted({record["where"].split()[0] for record in sampled})
    values = [float(record["value"]) for record in sampled]
    return (f"{', '.join(corners)}, {len(values)} samples: "
            f"{number(min(values))} to {number(max(values))}")


def rst_table(header, lines):
    widths = [max(len(str(line[column])) for line in [header] + lines)
              for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)), rule]
    text += ["  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)) for line in lines]
    return "\n".join(text + [rule])


def every_row(run):
    """Each row of every configuration with its bench and its figures; a row without one fails."""
    for config in CONFIGS:
        values = values_of(run, config)
        for row in rows_of(config):
            records = values.get(row["name"], [])
            if not records:
                raise ValueError(f"{config}: row {row['name']} has no figure in the run")
            yield row, row["figure"].split(".")[0], records


def row_table(run):
    lines = []
    for row, bench, records in every_row(run):
        lines.append([row.get("about", row["name"]), limit_text(row), row.get("unit", "")]
                     + [corner_text(records, corner) for corner in CORNERS]
                     + [samples_text(records), status(row, records), SOURCES.get(bench, CORE)])
    return rst_table(["Row", "Limit", "Unit"] + list(CORNERS) + ["Mismatch", "Status", "From"],
                     lines)


def status(row, records):
    """met or missed over every figure of the row; a stretch row says so."""
    if "min" not in row and "max" not in row:
        return "reported"
    values = [float(record["value"]) for record in records]
    inside = all(row.get("min", -float("inf")) <= value <= row.get("max", float("inf"))
                 for value in values)
    return ("met" if inside else "missed") + (" (stretch)" if row.get("stretch") else "")


def extra_table(run):
    """Figures beside the rows, as the benches printed them."""
    wanted = (
        ("startup", "stopped_supply_ua", "Supply current while stopped (EN low), biases on", "uA"),
        ("startup", "power_on_first_clk_us", "First CLK edge from the start of a 10 us supply ramp", "us"),
        ("startup", "power_up_settle_us", "Settled, hopping clock from the start of the supply ramp", "us"),
        ("startup", "en_to_first_clk_ns", "First CLK edge after EN rises, after a 5 us stop", "ns"),
        ("startup", "en_restart_settle_us", "Settled, hopping clock after EN rises", "us"),
        ("codes", "clk_rise_ns", "CLK rise time, 10 to 90%, into 0.5 pF (worst code)", "ns"),
        ("codes", "clk_fall_ns", "CLK fall time, 90 to 10%, into 0.5 pF (worst code)", "ns"),
        ("codes", "clk_duty_code3", "CLK duty cycle at code 3", ""),
        ("codes", "clk_duty_min", "CLK duty cycle, lowest code", ""),
        ("codes", "clk_duty_max", "CLK duty cycle, highest code", ""),
        ("trim", "trim_code", "Trim code set by the procedure at 27 C", ""),
        ("model", "n_discharge", "Net discharge current over I_ch (model parameter)", ""),
        ("model", "c_load_pf", "Capacitance on SAW outside the bank (model parameter)", "pF"),
    )
    lines = []
    for bench, name, about, unit in wanted:
        cells = []
        for corner in CORNERS:
            # the trim bench runs once for each temperature of its row
            folder = f"{corner}_temp_27" if bench == "trim" else corner
            figures = printed(run, "dighop", bench, folder)
            if name not in figures:
                raise ValueError(f"{bench} at {corner} printed no {name}")
            cells.append(number(figures[name]))
        lines.append([about, unit] + cells)
    return rst_table(["Figure", "Unit"] + list(CORNERS), lines)


# README

README_START = "<!-- Generated by tools/datasheet.py"
README_END = "<!-- End of the generated table -->"


def benches_without_corners():
    with open(os.path.join(ROOT, "signoff", "dighop.toml"), "rb") as handle:
        own = tomllib.load(handle)
    return {bench["name"] for bench in own.get("bench", []) if "no_corners" in bench}


def where_text(record):
    """'ss_cold temp=85 sample 4' reads as 'ss_cold 85 C, sample 4'."""
    where = record["where"]
    if "," in where:
        return where
    words = where.split()
    if not words:
        raise ValueError("a figure with no place")
    text = [words[0]]
    rest = words[1:]
    if rest and rest[0].startswith("temp="):
        text.append(f"{rest.pop(0)[5:]} C")
    if rest and rest[0].startswith("vdd="):
        text.append(f"{rest.pop(0)[4:]} V")
    if rest[:1] == ["sample"] and len(rest) == 2:
        return f"{' '.join(text)}, sample {rest[1]}"
    if rest:
        raise ValueError(f"unread place of a figure: {where}")
    return " ".join(text)


def worst_text(row, records):
    """The row's worst figure and where it fell: the largest against a maximum, the smallest
    against a minimum, and both ends for a row with two limits or none."""
    values = [float(record["value"]) for record in records]
    if "max" in row and "min" not in row:
        picks = [max(values)]
    elif "min" in row and "max" not in row:
        picks = [min(values)]
    else:
        picks = [min(values), max(values)]
    if len(set(values)) == 1:
        figure = number(values[0])
        if len(records) == 1:
            return figure, where_text(records[0])
        return figure, "every sample" if all(is_sampled(r) for r in records) else "every corner"
    figure = " to ".join(number(pick) for pick in picks)
    places = []
    for pick in picks:
        for record in records:
            if float(record["value"]) == pick and where_text(record) not in places:
                places.append(where_text(record))
                break
    return figure, " and ".join(places)


def limit_words(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}{unit}"
    elif "max" in row:
        text = f"at most {row['max']:g}{unit}"
    elif "min" in row:
        text = f"at least {row['min']:g}{unit}"
    else:
        return "none"
    return text + (" (stretch)" if row.get("stretch") else "")


def readme_table(run):
    """Markdown table of every row's worst figure."""
    lone = benches_without_corners()
    lines = ["| Row | Limit | Worst figure | Where | Status | From |", "|---|---|---|---|---|---|"]
    for row, bench, records in every_row(run):
        figure, where = worst_text(row, records)
        if bench in lone:
            where = ""
        unit = f" {row['unit']}" if row.get("unit") else ""
        cells = [row.get("about", row["name"]), limit_words(row), figure + unit, where,
                 status(row, records), SOURCES.get(bench, CORE)]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def write_readme(path, run_name, table):
    """Put the table between the README's markers, which must each be there once."""
    with open(path) as handle:
        text = handle.read()
    if text.count(README_START) != 1 or text.count(README_END) != 1:
        raise ValueError(f"{path}: the generated table's two markers must each be there once")
    start = text.index(README_START)
    end = text.index(README_END)
    if end < start:
        raise ValueError(f"{path}: the end marker comes before the start marker")
    block = (f"{README_START} from {run_name}; edit the script, not this table. -->\n\n"
             f"Every figure in this table comes from {run_name}.\n\n{table}\n\n")
    with open(path, "w") as handle:
        handle.write(text[:start] + block + text[end:])


# plots

def figure(width=5.0, height=3.2):
    fig, axes = plt.subplots(figsize=(width, height), dpi=100)
    axes.grid(True, alpha=0.3)
    return fig, axes


def save(fig, name, out):
    fig.tight_layout()
    path = os.path.join(out, name)
    fig.savefig(path)
    plt.close(fig)
    return path


def plot_periods(run, out):
    fig, axes = figure()
    for corner in CORNERS:
        figures = printed(run, "dighop", "codes", corner)
        periods = [figures[f"period_ns_code{code}"] for code in range(8)]
        axes.plot(range(8), periods, "o-", label=corner)
    axes.set_xlabel("hop code")
    axes.set_ylabel("period (ns)")
    axes.set_title("Period against code, TRIM = 16")
    axes.legend()
    return save(fig, "datasheet_period_code.png", out)


def plot_trimmed(run, out):
    values = values_of(run, "dighop")["trimmed_frequency"]
    fig, axes = figure()
    for corner in CORNERS:
        points = []
        for record in values:
            words = record["where"].split()
            if words[0] == corner and len(words) > 1 and words[1].startswith("temp="):
                points.append((float(words[1][5:]), float(record["value"])))
            elif words == [corner]:
                points.append((27.0, float(record["value"])))
        points.sort()
        axes.plot([p[0] for p in points], [p[1] for p in points], "o-", label=corner)
    axes.axhspan(2.375, 2.625, color="green", alpha=0.08)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("fixed-mode frequency (MHz)")
    axes.set_title("Trimmed at 27 C, measured at -20, 27 and 85 C")
    axes.legend()
    return save(fig, "datasheet_trimmed_frequency.png", out)


def plot_dac(run, out):
    fig, axes = figure()
    for corner in CORNERS:
        path = os.path.join(run, "dighop", "spec", "dac", corner, "dac_charge.txt")
        data = np.loadtxt(path, skiprows=1)
        axes.plot(data[:, 0], data[:, 1] * 1e6, ".-", label=corner)
    axes.set_xlabel("TRIM code")
    axes.set_ylabel("I_ch (uA)")
    axes.set_title("Charge current against trim code")
    axes.legend()
    return save(fig, "datasheet_dac_current.png", out)


def plot_spectrum(run, out, corner="tt"):
    folder = os.path.join(run, "dighop", "spec", "model", corner)
    fixed = spectrum.read_edges(os.path.join(folder, "fixed_edges.txt"))
    hopping = spectrum.read_edges(os.path.join(folder, "hopping_edges.txt"))
    centre = spectrum.mean_frequency(fixed)
    fig, axes = figure()
    for edges, label in ((fixed, "fixed"), (hopping, "hopping")):
        frequency, power = spectrum.rbw_power(edges, centre)
        axes.plot(frequency / 1e6, 10 * np.log10(power), label=label, linewidth=0.8)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("output in 9 kHz RBW (dBV²)")
    axes.set_title(f"Converter output, model at {corner}")
    axes.set_ylim(bottom=-130)
    axes.legend()
    return save(fig, "datasheet_spectrum.png", out)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--signoff", default=os.path.join(ROOT, "build", "signoff"),
                        help="folder holding the configurations' run folders")
    parser.add_argument("--run", required=True, help="name of the run, for the document")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"))
    parser.add_argument("--readme", default=os.path.join(ROOT, "README.md"))
    args = parser.parse_args()

    try:
        rows = row_table(args.signoff)
        extra = extra_table(args.signoff)
        readme = readme_table(args.signoff)
        images = os.path.join(args.out, "img")
        os.makedirs(images, exist_ok=True)
        for plot in (plot_periods, plot_trimmed, plot_dac, plot_spectrum):
            plot(args.signoff, images)
        write_readme(args.readme, args.run, readme)
    except (OSError, ValueError, KeyError, IndexError) as error:
        sys.exit(f"datasheet: {error}")

    with open(os.path.join(args.out, "datasheet_figures.rst"), "w") as handle:
        handle.write(f""".. Generated by tools/datasheet.py from {args.run}; edit the script, not this file.

Every row
---------

Each figure comes from {args.run}. A corner with several figures (the trim rows at -20, 27
and 85 C) gives their range. The Mismatch column gives the range of a row's mismatch samples,
with the corner they ran at, or the statistic that the row judges over them. The last column
says what was simulated: the model, the RTL, the
routed layout, a block's schematic, a drawn cell's extracted netlist, or the extracted core
(the whole clock with the bank and both comparators from their layouts and vtoi, the DAC and
control from their schematics).

{rows}

Beside the rows
---------------

These figures have no limit. Each is printed by the bench named in the text of the datasheet,
in the same run.

{extra}
""")
    print(f"wrote {os.path.join(args.out, 'datasheet_figures.rst')}, four plots and the table "
          f"in {args.readme}")


if __name__ == "__main__":
    main()
