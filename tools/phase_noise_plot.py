#!/usr/bin/env python3
"""L(f) at the three corners and the phase-noise budget's tables, from the phase_noise bench's run folders.

Writes doc/img/phase_noise.png and doc/phase_noise_table.rst (generated; edit this script, not
that file). Each folder given is the output folder of a `signoff run` (build/signoff/dighop) or
a `signoff sim` (build/signoff/dighop.sim.phase_noise, or its --out), and together they must
hold each corner once.
"""
import argparse
import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from dighop import phase_noise, runs  # noqa: E402

BENCH = "phase_noise"
CORNERS = ("tt", "ss_cold", "ff_hot")
SPECTRUM_FILE = os.path.join("noise", "phase_noise.csv")
CONTRIBUTOR_FILE = os.path.join("noise", "contributors.csv")
OFFSETS = ("1khz", "10khz", "100khz")
OFFSET_NAMES = {"1khz": "1 kHz", "10khz": "10 kHz", "100khz": "100 kHz"}
DEVICES = 5
# L(f) rests on a small phase deviation, so the plot greys out what lies above this
VALID_DBC = -20.0

FIGURES = [
    ("trim_code", "Trim code", "{:.0f}"),
    ("f0_mhz", "f0 at 27 C (MHz)", "{:.4f}"),
    ("charge_current_ua", "Charge current at mid-ramp (uA)", "{:.3f}"),
    ("discharge_ratio", "Net discharge over charge current, N", "{:.3f}"),
    ("power_uw", "Supply power at mid-ramp (uW)", "{:.1f}"),
    ("l_1khz_dbc", "L(1 kHz) (dBc/Hz)", "{:.1f}"),
    ("l_10khz_dbc", "L(10 kHz) (dBc/Hz)", "{:.1f}"),
    ("l_100khz_dbc", "L(100 kHz) (dBc/Hz)", "{:.1f}"),
    ("fractional_rms_ppm", "RMS fractional frequency error, 100 Hz to 100 kHz (ppm)", "{:.0f}"),
    ("fom_1khz_db", "FOM at 1 kHz (dB)", "{:.1f}"),
    ("shared_sink_over_charge", "Shared chain, sink's fractional noise over the charge current's", "{:.3f}"),
    ("shared_sign_check", "Shared chain, sink's DC change over the charge current's", "{:.3f}"),
    ("bias_via_comparators_bound_10khz", "Bias through the comparators, bound on its share at 10 kHz",
     "{:.3f}"),
    ("res_high_po_thermal_ratio", "res_high_po noise over 4kTR", "{:.4f}"),
    ("res_high_po_low_frequency_rise", "res_high_po rise from 1 kHz to 10 Hz", "{:.2g}"),
    ("res_generic_nd_thermal_ratio", "res_generic_nd noise over 4kTR", "{:.4f}"),
    ("res_generic_nd_low_frequency_rise", "res_generic_nd rise from 1 kHz to 10 Hz", "{:.2g}"),
]


def corner_folders(outputs):
    """{corner: run folder} over the output folders, each corner found exactly once."""
    found = {}
    for output in outputs:
        bench = os.path.join(output, "spec", BENCH)
        if not os.path.isdir(bench):
            raise FileNotFoundError(f"{output}: no run of the {BENCH} bench")
        for corner in CORNERS:
            folder = os.path.join(bench, corner)
            if not os.path.isdir(folder):
                continue
            if corner in found:
                raise ValueError(f"{corner} was run in both {found[corner]} and {folder}")
            found[corner] = folder
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise FileNotFoundError(f"no {BENCH} run at {', '.join(missing)}")
    return found


def read_csv(path, columns):
    if not os.path.exists(path):
        raise FileNotFoundError(f"{path}: the bench wrote no such file")
    with open(path) as handle:
        records = list(csv.DictReader(handle))
    if not records:
        raise ValueError(f"{path}: no records")
    missing = [column for column in columns if column not in records[0]]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    return records


def number(record, column, path):
    try:
        value = float(record[column])
    except (TypeError, ValueError):
        raise ValueError(f"{path}: {column} holds {record[column]!r}") from None
    if value != value:
        raise ValueError(f"{path}: {column} is not a number")
    return value


def spectrum(folder):
    path = os.path.join(folder, SPECTRUM_FILE)
    records = read_csv(path, ["frequency_hz", "l_dbc_per_hz"])
    frequency = [number(record, "frequency_hz", path) for record in records]
    level = [number(record, "l_dbc_per_hz", path) for record in records]
    phase_noise.check_grid(frequency, phase_noise.BAND_HZ, path)
    return frequency, level


def devices(folder):
    path = os.path.join(folder, CONTRIBUTOR_FILE)
    columns = ["device", "group"] + [f"share_{offset}" for offset in OFFSETS]
    records = read_csv(path, columns)
    return [(record["device"], record["group"],
             [number(record, f"share_{offset}", path) for offset in OFFSETS]) for record in records]


def printed(folder):
    found = runs.read_printed(os.path.join(folder, "command.log"))
    wanted = [name for name, _, _ in FIGURES]
    wanted += [f"share_{group}_{offset}" for group in phase_noise.GROUPS for offset in OFFSETS]
    missing = [name for name in wanted if name not in found]
    if missing:
        raise ValueError(f"{folder}: the bench printed no {', '.join(missing)}")
    return found


def rst_table(header, lines):
    widths = [max(len(str(line[column])) for line in [header] + lines) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)), rule]
    text += ["  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)) for line in lines]
    return "\n".join(text + [rule])


def percent(share):
    return f"{100 * share:.1f}"


def figure_table(figures):
    lines = [[label] + [form.format(figures[corner][name]) for corner in CORNERS]
             for name, label, form in FIGURES]
    return rst_table(["Figure"] + list(CORNERS), lines)


def group_table(figures):
    header = ["Group"] + [f"{corner} {OFFSET_NAMES[offset]}" for corner in CORNERS for offset in OFFSETS]
    lines = [[phase_noise.GROUP_NAMES[group]]
             + [percent(figures[corner][f"share_{group}_{offset}"]) for corner in CORNERS for offset in OFFSETS]
             for group in phase_noise.GROUPS]
    return rst_table(header, lines)


def device_table(corner, records):
    lines = [[name, phase_noise.GROUP_NAMES[group]] + [percent(share) for share in shares]
             for name, group, shares in records[:DEVICES]]
    return rst_table(["Device", "Group"] + [OFFSET_NAMES[offset] for offset in OFFSETS], lines)


def plot(spectra, path):
    fig, axes = plt.subplots(figsize=(5.5, 3.4))
    for corner in CORNERS:
        frequency, level = spectra[corner]
        axes.semilogx(frequency, level, label=corner)
    axes.axhspan(VALID_DBC, 40, color="0.9", zorder=0)
    axes.text(12, VALID_DBC + 4, "small-angle estimate not valid", fontsize=8, color="0.4")
    axes.set_xlim(10, 1e5)
    axes.set_ylim(-110, 30)
    axes.set_xlabel("Offset from the carrier (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend()
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("outputs", nargs="+", help="output folders of signoff run or signoff sim")
    parser.add_argument("--run", required=True, help="name of the run or runs, for the document")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"))
    args = parser.parse_args(argv)

    try:
        folders = corner_folders(args.outputs)
        figures = {corner: printed(folder) for corner, folder in folders.items()}
        spectra = {corner: spectrum(folder) for corner, folder in folders.items()}
        records = {corner: devices(folder) for corner, folder in folders.items()}
        images = os.path.join(args.out, "img")
        os.makedirs(images, exist_ok=True)
        plot(spectra, os.path.join(images, "phase_noise.png"))
    except (OSError, ValueError) as error:
        sys.exit(f"phase_noise_plot: {error}")

    sections = "\n\n".join(f"{corner}\n{'~' * len(corner)}\n\n{device_table(corner, records[corner])}"
                           for corner in CORNERS)
    with open(os.path.join(args.out, "phase_noise_table.rst"), "w") as handle:
        handle.write(f""".. Generated by tools/phase_noise_plot.py from {args.run}; edit the script, not this file.

Figures
-------

Each figure comes from {args.run}, as the phase_noise bench printed it.

{figure_table(figures)}

Shares by group
---------------

Each group's share of S_y in percent, at 1, 10 and 100 kHz from the carrier.

{group_table(figures)}

Largest devices
---------------

The {DEVICES} devices with the largest share of S_y at 10 kHz, in percent. Copies of a device
(XFD_0 to XFD_9) count as one, and the drawn comparators' devices are their extracted fingers.

{sections}
""")
    print(f"wrote {os.path.join(args.out, 'phase_noise_table.rst')} and "
          f"{os.path.join(args.out, 'img', 'phase_noise.png')}")


if __name__ == "__main__":
    main()
