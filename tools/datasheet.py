"""Datasheet tables and plots from a sign-off run's outputs.

Writes doc/datasheet_figures.rst (generated; edit this script, not that file) and the plots in
doc/img, from the folders that `signoff run` left under build/signoff.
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


def corner_text(records, corner):
    values = [float(record["value"]) for record in records
              if record["where"].split()[0] == corner and "sample" not in record["where"]]
    if not values:
        return "–"
    if len(values) == 1:
        return number(values[0])
    return f"{number(min(values))} to {number(max(values))}"


def samples_text(records):
    values = [float(record["value"]) for record in records if "sample" in record["where"]]
    if not values:
        return ""
    return f"{len(values)} samples: {number(min(values))} to {number(max(values))}"


def rst_table(header, lines):
    widths = [max(len(str(line[column])) for line in [header] + lines)
              for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)), rule]
    text += ["  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)) for line in lines]
    return "\n".join(text + [rule])


def row_table(run):
    lines = []
    for config in CONFIGS:
        values = values_of(run, config)
        for row in rows_of(config):
            bench = row["figure"].split(".")[0]
            records = values.get(row["name"], [])
            if not records:
                raise ValueError(f"{config}: row {row['name']} has no figure in the run")
            lines.append([row.get("about", row["name"]), limit_text(row), row.get("unit", "")]
                         + [corner_text(records, corner) for corner in CORNERS]
                         + [samples_text(records), status(row, records), SOURCES.get(bench, CORE)])
    return rst_table(["Row", "Limit", "Unit"] + list(CORNERS) + ["Mismatch at tt", "Status", "From"],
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
    args = parser.parse_args()

    try:
        rows = row_table(args.signoff)
        extra = extra_table(args.signoff)
        images = os.path.join(args.out, "img")
        os.makedirs(images, exist_ok=True)
        for plot in (plot_periods, plot_trimmed, plot_dac, plot_spectrum):
            plot(args.signoff, images)
    except (OSError, ValueError, KeyError, IndexError) as error:
        sys.exit(f"datasheet: {error}")

    with open(os.path.join(args.out, "datasheet_figures.rst"), "w") as handle:
        handle.write(f""".. Generated by tools/datasheet.py from {args.run}; edit the script, not this file.

Every row
---------

Each figure comes from {args.run}. A corner with several figures (the trim rows at -20, 27
and 85 C) gives their range. The last column says what was simulated: the model, the RTL, the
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
    print(f"wrote {os.path.join(args.out, 'datasheet_figures.rst')} and four plots")


if __name__ == "__main__":
    main()
