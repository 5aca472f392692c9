"""Prints the README's table of results from a signoff run's spec/values.csv."""

import argparse
import csv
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


def drawn_cells(config_path):
    """Cells that the configuration simulates from their layout."""
    config = tomllib.loads(Path(config_path).read_text())
    library = config.get("library", {})
    drawn = set(library.get("cells", [])) if library.get("layout") else set()
    for cell in config.get("cell", []):
        if cell.get("layout"):
            drawn.add(cell["name"])
        elif "layout" in cell:
            drawn.discard(cell["name"])
    return drawn


def subcircuits(deck, seen=None):
    """Names of the subcircuits that a deck defines, through its .include lines."""
    deck = Path(deck)
    seen = set() if seen is None else seen
    if deck in seen:
        return set()
    seen.add(deck)
    names = set()
    for line in deck.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            names.add(words[1])
        elif len(words) >= 2 and words[0].lower() == ".include":
            names |= subcircuits(deck.parent / words[1].strip("\"'"), seen)
    return names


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


# Command benches simulate no deck of their own that the table could read
COMMAND_SOURCES = {
    "model": "model, fitted to runs with extracted ug_shunt",
    "model_ripple": "model, fitted to runs with extracted ug_shunt",
    "seq": "RTL of ug_seq in Icarus",
    "flow": "routed ug_seq",
    "seq4": "RTL of ug_seq4 in Icarus",
    "flow_seq4": "routed ug_seq4",
}


def source(row, measured, benches, drawn, commands=()):
    """Extracted where the row's bench holds a drawn cell or signoff ran a layout, else schematic."""
    if not measured:
        return "not built"
    netlists = measured["netlist"]
    bench = row["figure"].split(".")[0]
    if bench in commands:
        if bench not in COMMAND_SOURCES:
            raise ValueError(f"command bench {bench} has no source in results_table.COMMAND_SOURCES")
        return COMMAND_SOURCES[bench]
    deck = benches.get(bench)
    held = sorted(drawn & subcircuits(deck)) if deck else []
    if held:
        return "extracted " + ", ".join(held)
    return "extracted" if netlists == {"layout"} else ", ".join(sorted(netlists))


def corner_cells(row, measured, corners):
    """The worst value at each corner, or a dash where the row was not run there."""
    return [f"{worst(row, measured[corner]):.4g}" if corner in measured else "-" for corner in corners]


def render(config_path, values_path, schematic_path=None):
    corners = [corner["name"] for corner in entries(config_path, "corner")]
    if not corners:
        raise ValueError(f"{config_path}: no [[corner]]")
    table = read_values(values_path, corners)
    schematic = read_values(schematic_path, corners) if schematic_path else None
    benches = {bench["name"]: bench["deck"] for bench in entries(config_path, "bench") if "deck" in bench}
    commands = {bench["name"] for bench in entries(config_path, "bench") if "command" in bench}
    drawn = drawn_cells(config_path)

    heading = ["row", "limit", *corners, "source"]
    if schematic is not None:
        heading += [f"schematic, {corner}" for corner in corners]
    lines = ["| " + " | ".join(heading) + " |", "|---" * len(heading) + "|"]
    for row in entries(config_path, "spec"):
        name = row["name"] + (" (stretch, gates nothing)" if row.get("stretch") else "")
        measured = table.get(row["name"], {})
        cells = [name, limit(row)]
        cells += corner_cells(row, measured, corners)
        cells.append(source(row, measured, benches, drawn, commands))
        if schematic is not None:
            cells += corner_cells(row, schematic.get(row["name"], {}), corners)
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config")
    parser.add_argument("values")
    parser.add_argument("--schematic", help="values.csv of a run on the schematics, printed beside")
    arguments = parser.parse_args()
    print(render(arguments.config, arguments.values, arguments.schematic))
