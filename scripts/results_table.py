"""Prints the README's table of results from a signoff run's spec/values.csv."""

import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ("typical", "slow", "fast")


def rows(config_path):
    """Every [[spec]] row of a configuration and of the files it includes, in order."""
    config = tomllib.loads(Path(config_path).read_text())
    found = []
    include = config.get("include")
    if include:
        found += rows(Path(include))
    return found + config.get("spec", [])


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    if not parts:
        raise ValueError(f"row {row['name']} has no limit")
    return " and ".join(parts) + f" {row['unit']}"


def worst(row, values):
    """The value nearest the limit's wrong side: the lowest for a min row, else the highest."""
    return min(values) if "min" in row and "max" not in row else max(values)


def read_values(values_path):
    table = {}
    with open(values_path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise ValueError(f"{values_path}: unexpected header {reader.fieldnames}")
        for record in reader:
            corner = record["where"].split()[0]
            if corner not in CORNERS:
                raise ValueError(f"{values_path}: unknown corner in {record['where']!r}")
            value = float(record["value"])
            entry = table.setdefault(record["row"], {})
            entry.setdefault(corner, []).append(value)
            entry.setdefault("netlist", set()).add(record["netlist"])
    return table


def render(config_path, values_path):
    table = read_values(values_path)
    lines = ["| row | limit | typical | slow | fast | source |", "|---|---|---|---|---|---|"]
    for row in rows(config_path):
        name = row["name"] + (" (stretch, gates nothing)" if row.get("stretch") else "")
        measured = table.get(row["name"], {})
        cells = []
        for corner in CORNERS:
            values = measured.get(corner)
            cells.append(f"{worst(row, values):.4g}" if values else "-")
        source = ", ".join(sorted(measured.get("netlist", []))) or "not built"
        lines.append(f"| {name} | {limit(row)} | " + " | ".join(cells) + f" | {source} |")
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: results_table.py CONFIG VALUES_CSV")
    print(render(sys.argv[1], sys.argv[2]))
