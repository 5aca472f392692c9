"""Sweeps the line impedances of ug_top through the sparam bench at one corner and temperature."""

import argparse
import itertools
import os
import re
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import line_q  # noqa: E402
import sparam_read  # noqa: E402

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech/ngspice/models"
STDCELLS = PDK / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
EXTRACTED = ROOT / "build/extracted/ug_shunt.spice"
LINES = ("z1", "z2", "z3", "d3", "z5", "q3", "q5")


def corner(name):
    limits = tomllib.loads((ROOT / "signoff/ullgate.limits.toml").read_text())
    for entry in limits["corner"]:
        if entry["name"] == name:
            return entry
    sys.exit(f"sweep_lines: no corner {name}")


def header(entry, temperature):
    # same kit sections and parameters as the signoff runs
    process = entry["process"]
    sections = {
        "MOSlv": f"mos_{process}", "MOShv": f"mos_{process}", "RES": f"res_{entry.get('res', 'typ')}",
        "CAP": f"cap_{entry.get('cap', 'typ')}", "HBT": f"hbt_{entry.get('hbt', 'typ')}",
        "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}",
    }
    lines = [f".lib {MODELS}/corner{file}.lib {section}" for file, section in sections.items()]
    lines += [".option method=gear reltol=1e-4", f".temp {temperature}", f".param vdd={entry['vdd']}"]
    lines += [f".param {name}={value}" for name, value in entry.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def macro(folder, extracted):
    """ug_top for the sweep, with the drawn shunt cell's extracted netlist in place of its schematic."""
    text = (ROOT / "spice/ug_top.spice").read_text().replace(".include ", f".include {ROOT}/spice/")
    if extracted:
        if not EXTRACTED.is_file():
            sys.exit(f"sweep_lines: {EXTRACTED} is missing; run signoff extract signoff/ug_shunt.toml")
        text, count = re.subn(r"^\.include \S*/ug_shunt\.spice$", f".include {EXTRACTED}", text, flags=re.M)
        if count != 1:
            sys.exit("sweep_lines: ug_top does not include ug_shunt.spice")
    (folder / "ug_top.spice").write_text(text)


def deck(entry, temperature, lines):
    body = (ROOT / "benches/sparam.sp").read_text().split("\n", 1)[1]
    body = body.replace(".include ../spice/ug_top.spice", f".include ug_top.spice\n.include {STDCELLS}")
    overrides = " ".join(f"{name}={value}" for name, value in lines.items())
    body, count = re.subn(r"^(xtop .* ug_top)$", rf"\1 {overrides}", body, flags=re.M)
    if count != 1:
        sys.exit("sweep_lines: no ug_top instance in the sparam bench")
    return "Ullgate line sweep point\n" + header(entry, temperature) + body


def spiceinit(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi {path}" for path in sorted((PDK / "libs.tech/ngspice/osdi").glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(entry, temperature, lines, folder):
    (folder / "point.sp").write_text(deck(entry, temperature, lines))
    done = subprocess.run(["ngspice", "-b", "point.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    if done.returncode != 0 or re.search(r"^\s*(Error|Fatal)\b|interrupted due to error", done.stdout + done.stderr, re.M):
        sys.exit(f"sweep_lines: ngspice failed at {lines}\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    networks = {state: sparam_read.read_wrdata(folder / file) for state, (file, _, _) in sparam_read.STATES.items()}
    return sparam_read.figures(networks)


def values(text):
    return [float(word) for word in text.split(",")]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="slow")
    parser.add_argument("--temp", type=float, default=125)
    parser.add_argument("--z1", type=values, default=[55])
    parser.add_argument("--z2", type=values, default=[50])
    parser.add_argument("--z3", type=values, default=[90])
    parser.add_argument("--d3", type=values, default=[45])
    parser.add_argument("--z5", type=values, default=[90])
    parser.add_argument("--q3", type=values, default=[20], help="Q of TL3 at 140 GHz")
    parser.add_argument("--q5", type=values, default=[20], help="Q of TL5 at 140 GHz")
    parser.add_argument("--scaled-q", action="store_true",
                        help="TL3 and TL5 take the conductor-loss Q of their width on TopMetal2 over Metal1 at --temp")
    parser.add_argument("--schematic", action="store_true", help="the shunt cell's schematic, not its extracted netlist")
    arguments = parser.parse_args()

    entry = corner(arguments.corner)
    grid = list(itertools.product(*(getattr(arguments, name) for name in LINES)))
    print(" ".join(f"{name:>5}" for name in LINES), " il_140_db iso_min_db rl_min_db")
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch)
        spiceinit(folder)
        macro(folder, not arguments.schematic)
        for point in grid:
            point = dict(zip(LINES, point))
            if arguments.scaled_q:
                point["q3"] = line_q.quality(point["z3"], temperature=arguments.temp)[1]
                point["q5"] = line_q.quality(point["z5"], temperature=arguments.temp)[1]
            lines = {name: f"{value:.4g}" for name, value in point.items()}
            result = simulate(entry, arguments.temp, lines, folder)
            print(" ".join(f"{value:>5}" for value in lines.values()),
                  f"{result['il_140_db']:10.3f} {result['iso_min_db']:10.2f} {result['rl_min_db']:9.2f}", flush=True)


if __name__ == "__main__":
    main()
