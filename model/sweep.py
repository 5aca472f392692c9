"""Sweeps the I/O-rail ripple frequency through the shipped model at one corner, beside fresh transistor runs at 1, 10 and 100 MHz."""

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FREQUENCIES_MHZ = [0.1, 0.2, 0.5, 1, 2, 5, 10, 20, 50, 100]


def corner_setting(corner):
    """The corner's I/O rail and temperature from the specification's corners."""
    limits = tomllib.loads((ROOT / "signoff" / "ullgate.limits.toml").read_text())
    for entry in limits.get("corner", []):
        if entry["name"] == corner:
            return float(entry["vdd"]), float(entry["temp"])
    raise bench.BenchError(f"no corner {corner} in signoff/ullgate.limits.toml")


def transistor_points(out, corner):
    """Peak-to-peak ripple of the transistors: the ripple bench at 1 MHz and the model_ripple bench's runs at 10 and 100 MHz."""
    run = out / "run"
    done = subprocess.run(["signoff", "sim", "signoff/ullgate.toml", "ripple", "model_ripple", "--corner", corner, "--samples", "0",
                           "-j", "2", "--out", str(run)], cwd=ROOT, capture_output=True, text=True)
    (out / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise bench.BenchError(f"the transistor runs failed at {corner}, see {out / 'run.log'}")
    points = {}
    for frequency, pattern in ((1.0, r"^ripple \S+: .*\bpair_pp_pct=([^,\s]+)"),
                               (10.0, r"^model_ripple \S+: .*\bpair_pp_10mhz_pct=([^,\s]+)"),
                               (100.0, r"^model_ripple \S+: .*\bpair_pp_100mhz_pct=([^,\s]+)")):
        found = re.findall(pattern, done.stdout, re.M)
        if len(found) != 1:
            raise bench.BenchError(f"the transistor runs printed no single figure at {frequency:g} MHz")
        points[frequency] = float(found[0])
    return points


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/model-sweep").resolve()
    corner = os.environ.get("CORNER", "typical")
    out.mkdir(parents=True, exist_ok=True)
    vdd, temp = corner_setting(corner)
    transistors = transistor_points(out, corner)

    # SHIPPED MODEL AT EACH FREQUENCY
    image = bench.model_image(out, corner, temp)
    rows = ["frequency_mhz,model_pp_pct,model_il_pp_mdb,transistor_pp_pct"]
    for frequency in FREQUENCIES_MHZ:
        start, stop = bench.ripple_window(frequency)
        write_ns = min(0.05 * max(1.0, 1.0 / frequency), 1.0)
        wave_file = f"wave_{frequency:g}.csv"
        wave = bench.run_model(out, image, wave_file, vdd, 1e9 * stop + 5.0, frequency, write_ns)
        time = wave["time_ns"] * 1e-9
        pp = bench.ripple_pct(time, 2 * wave["ib_rx_ma"], frequency)
        loss = 1e3 * bench.fit.peak_to_peak(time, wave["loss_tx_db"], start, stop)
        (out / wave_file).unlink()
        point = transistors.get(float(frequency))
        rows.append(f"{frequency:g},{pp:.4f},{loss:.4f},{'' if point is None else f'{point:.4f}'}")
        print(f"{frequency:g} MHz: {pp:.3f} % of the pair current, {loss:.3f} mdB of insertion loss"
              + ("" if point is None else f", transistors {point:.3f} %"))
    (out / "ripple_sweep.csv").write_text("\n".join(rows) + "\n")
    print(f"curve of the {corner} corner in {out / 'ripple_sweep.csv'}")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, bench.fit.FitError, subprocess.CalledProcessError) as error:
        sys.exit(f"model-sweep: {error}")
