"""What a signoff run leaves behind: each row's figures and the lines a bench printed."""
import csv
import os
import re


def read_values(spec_folder):
    """Records of spec/values.csv (row, where, value, unit, netlist), in the run's order."""
    path = os.path.join(spec_folder, "values.csv")
    if not os.path.exists(path):
        raise FileNotFoundError(f"{path}: the run left no values")
    with open(path) as handle:
        records = list(csv.DictReader(handle))
    for number, record in enumerate(records, start=2):
        if None in record.values() or record.get("row") is None:
            raise ValueError(f"{path}:{number}: unread record")
        float(record["value"])
    return records


def read_printed(log_path):
    """Every 'name = number' line of a bench's log; other lines are the tools' own output."""
    if not os.path.exists(log_path):
        raise FileNotFoundError(f"{log_path}: no log of the bench")
    figures = {}
    with open(log_path, errors="replace") as handle:
        for line in handle:
            match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
            if not match:
                continue
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures
