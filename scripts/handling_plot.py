"""Generates doc/datasheet_handling.png, output power and isolation against input power at the three corners.

It reads the tables that scripts/handling_read.py leaves in build/handling after
`signoff sim signoff/ullgate.toml handling --corner C --samples 0 --at temp=T`, one for each corner at
its own temperature, and fails when one is missing.
"""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

RUNS = [("typical", "27"), ("slow", "-40"), ("fast", "125")]
COLOURS = {"typical": "tab:blue", "slow": "tab:red", "fast": "tab:green"}


def table(folder, corner, temp):
    """Rows of the TX state, where the made port is TX. The RX state reads the same within 0.01 dB."""
    for name in (f"handling_{corner}_{temp}.csv", f"handling_{corner}_{temp}.0.csv"):
        path = Path(folder) / name
        if path.is_file():
            with path.open() as handle:
                rows = [row for row in csv.DictReader(handle) if row["state"] == "tx"]
            if not rows:
                sys.exit(f"handling_plot: {path} has no TX rows")
            return [{key: float(value) for key, value in row.items() if key != "state"} for row in rows]
    sys.exit(f"handling_plot: no table for {corner} at {temp} C in {folder}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("tables", nargs="?", default="build/handling")
    parser.add_argument("--out", default="doc/datasheet_handling.png")
    arguments = parser.parse_args()

    figure, (power_axis, isolation_axis) = plt.subplots(1, 2, figsize=(9, 3.8))
    for corner, temp in RUNS:
        rows = table(arguments.tables, corner, temp)
        inputs = [row["p_in_dbm"] for row in rows]
        label = f"{corner}, {temp} C"
        power_axis.plot(inputs, [row["p_out_dbm"] for row in rows], "o-", color=COLOURS[corner], label=label, markersize=3)
        low_gain = rows[0]["gain_db"] - rows[0]["compression_db"]
        ideal = [value + low_gain for value in inputs]
        power_axis.plot(inputs, ideal, ":", color=COLOURS[corner], linewidth=0.8)
        isolation_axis.plot(inputs, [row["isolation_db"] for row in rows], "o-", color=COLOURS[corner], label=label, markersize=3)

    power_axis.set_xlabel("available input power at ANT (dBm)")
    power_axis.set_ylabel("output power at TX (dBm)")
    power_axis.set_title("made path, TX state (dotted: low-power gain)", fontsize=9)
    isolation_axis.axhline(18, color="black", linewidth=0.8, linestyle="--")
    isolation_axis.set_xlabel("available input power at ANT (dBm)")
    isolation_axis.set_ylabel("isolation ANT to RX (dB)")
    isolation_axis.set_title("off port, TX state (dashed: 18 dB)", fontsize=9)
    for axis in (power_axis, isolation_axis):
        axis.grid(True, linewidth=0.4)
        axis.legend(fontsize=8)
    figure.suptitle("140 GHz transient from the operating point, extracted core, 12 cycles a step", fontsize=10)
    figure.tight_layout()
    figure.savefig(arguments.out, dpi=110)


if __name__ == "__main__":
    main()
