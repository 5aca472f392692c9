"""Prints the README's table of results from a signoff run's spec/values.csv."""

import csv
import sys
import tomllib
from pathlib import Path


def entries(config_path, key):
    """Every [[key]] table of a configuration and of the files it includes, in order."""
    config = tomllib.loads(Path(config_path).read_text())
    found = []
    include = config.get("include")
    if include:
        found += entries(Path(include), key)
    return found + config.get(key, [])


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


def read_values(values_path, corners):
    table = {}
    with open(values_path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise ValueError(f"{values_path}: unexpected header {reader.fieldnames}")
        for record in reader:
            corner = record["where"].split()[0]
            if corner not in corners:
                raise ValueError(f"{values_path}: unknown corner in {record['where']!r}")
            value = float(record["value"])
            entry = table.setdefault(record["row"], {})
            entry.setdefault(corner, []).append(value)
            entry.setdefault("netlist", set()).add(record["netlist"])
    return table


def render(config_path, values_path):
    corners = [corner["name"] for corner in entries(config_path, "corner")]
    if not corners:
        raise ValueError(f"{config_path}: no [[corner]]")
    table = read_values(values_path, corners)
    lines = ["| row | limit | " + " | ".join(corners) + " | source |", "|---" * (len(corners) + 3) + "|"]
    for row in entries(config_path, "spec"):
        name = row["name"] + (" (stretch, gates nothing)" if row.get("stretch") else "")
        measured = table.get(row["name"], {})
        cells = []
        for corner in corners:
            values = measured.get(corner)
            cells.append(f"{worst(row, values):.4g}" if values else "-")
        source = ", ".join(sorted(measured.get("netlist", []))) or "not built"
        lines.append(f"| {name} | {limit(row)} | " + " | ".join(cells) + f" | {source} |")
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: results_table.py CONFIG VALUES_CSV")
    print(render(sys.argv[1], sys.argv[2]))
