"""Runs the sparam bench at every corner of a configuration, each at its own temperature, and writes one Touchstone file per corner and state."""

import argparse
import datetime
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))

from results_table import entries  # noqa: E402
from sparam_read import STATES, ReadError, read_wrdata  # noqa: E402

PORT_NAMES = ["ANT", "TX", "RX"]
MEANING = {
    "tx": "ANT to TX made, RX isolated (iso_tx = 0, iso_rx = 1)",
    "rx": "ANT to RX made, TX isolated (iso_tx = 1, iso_rx = 0)",
}
DRAWN = "ug_shunt"


def file_name(state, corner):
    return f"ullgate_{state}_{corner['name']}_{corner['temp']:g}C.s3p"


def describe(corner):
    words = [f"process {corner['process']}", f"vdd {corner['vdd']:g} V"]
    words += [f"{name} {value:g} V" for name, value in corner.get("params", {}).items()]
    words += [f"{corner['temp']:g} C"]
    words += [f"{part} {corner[part]}" for part in ("res", "cap", "hbt") if part in corner]
    return ", ".join(words)


def simulate(config, corner, runs):
    """Folder of one sparam run at the corner's own temperature, and signoff's closing line."""
    out = runs / corner["name"]
    command = ["signoff", "sim", str(config), "sparam", "--corner", corner["name"],
               "--at", f"temp={corner['temp']:g}", "--out", str(out)]
    done = subprocess.run(command, capture_output=True, text=True)
    (runs / f"{corner['name']}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ReadError(f"{' '.join(command)} failed, see {runs / corner['name']}.log")
    closing = done.stdout.strip().splitlines()[-1]
    plain = re.search(r"Schematic of ([^;]*);", closing)
    if plain and DRAWN in [name.strip() for name in plain.group(1).split(",")]:
        raise ReadError(f"{corner['name']}: {DRAWN} was simulated from its schematic, not its layout")
    folders = sorted(path.parent for path in (out / "spec" / "sparam").glob("*/sparam_tx.txt"))
    if len(folders) != 1:
        raise ReadError(f"{out}: {len(folders)} sparam runs where one was expected")
    return folders[0], " ".join(command), closing


def write_corner(folder, corner, out, commit):
    """{state: (file name, (first, last frequency, points))} of the Touchstone files written from one run folder."""
    made = {}
    for state, (wrdata, _, _) in STATES.items():
        network = read_wrdata(folder / wrdata)
        network.port_names = PORT_NAMES
        network.comments = "\n".join([
            f" Ullgate D-band T/R switch, {state.upper()} state: {MEANING[state]}",
            f" corner {corner['name']}: {describe(corner)}",
            f" extracted {DRAWN}, every other block from its schematic, 50 ohm ports",
            f" sparam bench run {folder} on commit {commit}",
        ])
        name = file_name(state, corner)
        network.write_touchstone(str(out / name))
        made[state] = (name, (network.f[0], network.f[-1], len(network.f)))
    return made


def readme(rows, runs, commit, started, grid):
    low, high, points = grid
    lines = [
        "# Touchstone files of the Ullgate macro",
        "",
        "These files were written by `make touchstone` (`scripts/touchstone.py`), which ran the sparam bench "
        f"once at each corner of the configuration at that corner's own temperature, on commit {commit}, "
        f"starting at {started} UTC. The shunt cell ug_shunt is simulated from its extracted layout in all four places, "
        "and the other blocks and the kit logic cells from their schematics.",
        "",
        f"Every file holds the 3-port S-parameters from {low / 1e9:g} to {high / 1e9:g} GHz at {points} points, "
        "as real and imaginary parts with a 50 ohm reference at every port. Port 1 is ANT, port 2 is TX and port 3 is RX.",
        "",
        "| file | state | corner |",
        "|---|---|---|",
    ]
    lines += [f"| {name} | {MEANING[state]} | {corner['name']}: {describe(corner)} |" for name, state, corner in rows]
    lines += ["", "## Runs", ""]
    for command, folder, closing in runs:
        plain = re.search(r"Schematic of ([^;]*);", closing)
        lines.append(f"- `{command}`, in {folder}" + (f" (schematics: {plain.group(1)})" if plain else f" ({closing})"))
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", help="signoff configuration, e.g. signoff/ullgate.toml")
    parser.add_argument("out", help="folder for the Touchstone files and README.md")
    parser.add_argument("--runs", help="folder for the sparam runs (default: OUT-runs)")
    args = parser.parse_args()
    out = Path(args.out)
    runs = Path(args.runs or f"{args.out.rstrip('/')}-runs")
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
    if subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True, check=True).stdout.strip():
        commit += " with local changes"

    corners = entries(args.config, "corner")
    if not corners:
        sys.exit(f"touchstone: {args.config} names no corner")
    out.mkdir(parents=True, exist_ok=True)
    runs.mkdir(parents=True, exist_ok=True)
    rows, runs_made, grids = [], [], set()
    try:
        for corner in corners:
            folder, command, closing = simulate(args.config, corner, runs)
            made = write_corner(folder, corner, out, commit)
            rows += [(name, state, corner) for state, (name, _) in made.items()]
            grids |= {grid for _, grid in made.values()}
            runs_made.append((command, folder, closing))
            print(f"{corner['name']}: {', '.join(name for name, _ in made.values())}")
    except ReadError as error:
        sys.exit(f"touchstone: {error}")
    if len(grids) != 1:
        sys.exit(f"touchstone: the runs were swept on {len(grids)} different grids")
    (out / "README.md").write_text(readme(rows, runs_made, commit, started, grids.pop()))


if __name__ == "__main__":
    main()
