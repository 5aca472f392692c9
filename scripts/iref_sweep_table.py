"""Prints the table of an iref pin capacitance sweep from a signoff run's spec/values.csv."""

import argparse
import csv
import sys
from pathlib import Path

from results_table import entries, limit, worst

SWEPT = "iref_cap_pf"


def read_sweep(values_path):
    """{row: {capacitance: [values]}} and the units, from a values.csv of a sweep."""
    table, units = {}, {}
    with open(values_path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise ValueError(f"{values_path}: unexpected header {reader.fieldnames}")
        for record in reader:
            settings = dict(word.split("=", 1) for word in record["where"].split()[1:] if "=" in word)
            if SWEPT not in settings:
                raise ValueError(f"{values_path}: no {SWEPT} in {record['where']!r}")
            capacitance = float(settings[SWEPT])
            table.setdefault(record["row"], {}).setdefault(capacitance, []).append(float(record["value"]))
            units[record["row"]] = record["unit"]
    if not table:
        raise ValueError(f"{values_path}: no values")
    return table, units


def met(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def render(config_path, values_path):
    specs = {row["name"]: row for row in entries(config_path, "spec")}
    table, units = read_sweep(values_path)
    capacitances = sorted({capacitance for values in table.values() for capacitance in values})
    unknown = sorted(set(table) - set(specs))
    if unknown:
        raise ValueError(f"rows not in {config_path}: {', '.join(unknown)}")

    lines = ["| row | limit | " + " | ".join(f"{capacitance:g} pF" for capacitance in capacitances) + " |",
             "|---|---|" + "---|" * len(capacitances)]
    holds = {capacitance: True for capacitance in capacitances}
    for name in sorted(table, key=list(specs).index):
        row, values = specs[name], table[name]
        missing = [capacitance for capacitance in capacitances if capacitance not in values]
        if missing:
            raise ValueError(f"row {name} has no value at {', '.join(f'{c:g}' for c in missing)} pF")
        cells = []
        for capacitance in capacitances:
            value = worst(row, values[capacitance])
            if not met(row, value):
                holds[capacitance] = False
                cells.append(f"**{value:.4g}**")
            else:
                cells.append(f"{value:.4g}")
        lines.append(f"| {name} | {limit(row)} | " + " | ".join(cells) + " |")

    largest = None
    for capacitance in capacitances:
        if not holds[capacitance]:
            break
        largest = capacitance
    # the largest capacitance at and below which every row is met
    lines.append("")
    if largest is None:
        lines.append(f"Some row is missed at {capacitances[0]:g} pF already.")
    else:
        lines.append(f"Every row holds up to {largest:g} pF.")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("config")
    parser.add_argument("values")
    args = parser.parse_args()
    try:
        print(render(args.config, args.values))
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"iref_sweep_table: {error}")


if __name__ == "__main__":
    main()
