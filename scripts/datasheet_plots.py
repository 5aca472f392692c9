"""Draws the datasheet's curves from one signoff run of the macro and one model sweep."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402
import fit  # noqa: E402
import sparam_read  # noqa: E402

# corner, temperature, line style; slow at 125 C carries the highest insertion loss
SPARAM_RUNS = [("typical", 27, "-"), ("slow", -40, "-"), ("fast", 125, "-"), ("slow", 125, "--")]
CORNERS = ["typical", "slow", "fast"]
COLOURS = {"typical": "tab:blue", "slow": "tab:red", "fast": "tab:green"}
SIZE = (8, 4.5)


def sparam_plot(run, out):
    figure, axes = plt.subplots(2, 3, figsize=(10, 6), sharex=True)
    for corner, temp, style in SPARAM_RUNS:
        folder = run / "spec" / "sparam" / f"{corner}_temp_{temp}"
        for row, state in enumerate(("tx", "rx")):
            network = sparam_read.read_wrdata(folder / f"sparam_{state}.txt")
            for column, port in enumerate((2, 3, 1)):
                axes[row, column].plot(network.f / 1e9, -sparam_read.loss_db(network, port), style,
                                       color=COLOURS[corner], label=f"{corner}, {temp} C", linewidth=1.2)
    for row, state in enumerate(("TX state", "RX state")):
        for column, name in enumerate(("S21 (ANT to TX)", "S31 (ANT to RX)", "S11 (ANT)")):
            axis = axes[row, column]
            axis.set_title(f"{name}, {state}", fontsize=9)
            axis.grid(True, alpha=0.3)
            axis.set_ylabel("dB")
            if row == 1:
                axis.set_xlabel("frequency (GHz)")
    axes[0, 0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "datasheet_sparam.png", dpi=80)


def ports_plot(run, out):
    figure, axes = plt.subplots(1, 2, figsize=SIZE)
    for corner, temp, style in SPARAM_RUNS:
        folder = run / "spec" / "sparam" / f"{corner}_temp_{temp}"
        for state, (file, selected, _) in sparam_read.STATES.items():
            network = sparam_read.read_wrdata(folder / file)
            label = f"{corner}, {temp} C, {state.upper()} state"
            width = 1.2 if state == "tx" else 0.7
            axes[0].plot(network.f / 1e9, -sparam_read.loss_db(network, selected, selected), style,
                         color=COLOURS[corner], linewidth=width, label=label)
            axes[1].plot(network.f / 1e9, -sparam_read.loss_db(network, 3, 2), style,
                         color=COLOURS[corner], linewidth=width, label=label)
    axes[0].set_title("made port (S22 in TX, S33 in RX)", fontsize=9)
    axes[1].set_title("TX to RX (S32)", fontsize=9)
    for axis in axes:
        axis.grid(True, alpha=0.3)
        axis.set_xlabel("frequency (GHz)")
        axis.set_ylabel("dB")
    axes[0].legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(out / "datasheet_ports.png", dpi=80)


def wake_plot(run, out):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        wave = fit.read_wrdata(run / "spec" / "wake" / corner / "wake.txt", ["time", "v(en)", "pair"])
        edge = fit.crossing(wave["time"], wave["v(en)"], 0.5 * wave["v(en)"].max())
        axis.plot(1e9 * (wave["time"] - edge), 1e3 * wave["pair"], color=COLOURS[corner], label=f"{corner}, transistors")
        model = bench.read_model_wave(run / "spec" / "model" / corner / "model_wave.csv")
        axis.plot(model["time_ns"] - 100.0, 2 * model["ib_rx_ma"], "--", color=COLOURS[corner], label=f"{corner}, model")
    axis.set_xlim(-20, 600)
    axis.set_xlabel("time from the enable edge (ns)")
    axis.set_ylabel("on-pair base current (mA)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "datasheet_wake.png", dpi=80)


def ripple_plot(sweep, out):
    with open(sweep) as handle:
        rows = list(csv.DictReader(handle))
    frequency = [float(row["frequency_mhz"]) for row in rows]
    model = [float(row["model_pp_pct"]) for row in rows]
    points = [(float(row["frequency_mhz"]), float(row["transistor_pp_pct"])) for row in rows if row["transistor_pp_pct"]]
    if len(points) < 3:
        raise SystemExit(f"{sweep}: expected transistor points at 1, 10 and 100 MHz, found {len(points)}")
    figure, axis = plt.subplots(figsize=SIZE)
    axis.semilogx(frequency, model, "o-", color="tab:blue", label="model, typical")
    axis.semilogx(*zip(*points), "s", color="tab:red", markersize=8, label="transistors, typical")
    axis.set_xlabel("frequency of the 50 mVpp square ripple on vddio (MHz)")
    axis.set_ylabel("on-pair base current, peak-to-peak (%)")
    axis.set_ylim(0, 1.2 * max(model + [value for _, value in points]))
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "datasheet_ripple.png", dpi=80)


def mismatch_plot(run, out):
    with open(run / "spec" / "values.csv") as handle:
        values = [float(row["value"]) for row in csv.DictReader(handle) if row["row"] == "base_current_mismatch"]
    if len(values) < 2:
        raise SystemExit("the run holds no mismatch samples")
    figure, axis = plt.subplots(figsize=SIZE)
    axis.hist(values, bins=12, color="tab:blue")
    axis.set_xlabel("highest base current of the four devices (mA)")
    axis.set_ylabel("samples")
    axis.set_title(f"{len(values)} mismatch samples, typical: mean {np.mean(values):.4f} mA, sigma {1e3 * np.std(values, ddof=1):.1f} uA", fontsize=9)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "datasheet_mismatch.png", dpi=80)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="a signoff run folder of signoff/ullgate.toml")
    parser.add_argument("sweep", type=Path, help="ripple_sweep.csv of make model-sweep")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    arguments = parser.parse_args()
    try:
        sparam_plot(arguments.run, arguments.out)
        ports_plot(arguments.run, arguments.out)
        wake_plot(arguments.run, arguments.out)
        ripple_plot(arguments.sweep, arguments.out)
        mismatch_plot(arguments.run, arguments.out)
    except (sparam_read.ReadError, fit.FitError, bench.BenchError, OSError, KeyError, ValueError) as error:
        sys.exit(f"datasheet_plots: {error}")


if __name__ == "__main__":
    main()
