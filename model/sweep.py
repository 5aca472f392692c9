"""Sweeps the I/O-rail ripple frequency through the fitted model, beside the transistors' figure at 1 MHz."""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench  # noqa: E402
import fit  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FREQUENCIES_MHZ = [0.1, 0.2, 0.5, 1, 2, 5, 10, 20, 50, 100]
RIPPLE_START_NS = 1200.0


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/model-sweep")
    corner = os.environ.get("CORNER", "typical")
    out.mkdir(parents=True, exist_ok=True)

    # TRANSISTOR RUN AND FIT AT THE CORNER
    run = out / "run"
    done = subprocess.run(["signoff", "sim", "signoff/ullgate.toml", "model", "--corner", corner, "--out", str(run)],
                          cwd=ROOT, capture_output=True, text=True)
    (out / "run.log").write_text(done.stdout + done.stderr)
    folder = run / "spec" / "model" / corner
    if done.returncode or not (folder / "ug_model_params.svh").is_file():
        sys.exit(f"model-sweep: the model bench failed at {corner}, see {out / 'run.log'}")
    transistor = re.findall(r"\bpair_pp_pct=(\S+?),", done.stdout)
    if len(transistor) != 1:
        sys.exit("model-sweep: the model bench printed no transistor ripple figure")
    vdd = float(re.search(r"(?m)^\.param vdd=(\S+)", (folder / "header.spice").read_text())[1])

    # MODEL AT EACH FREQUENCY
    image = out / "ug_model_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-s", "ug_model_tb", "-o", str(image),
                    str(ROOT / "model/ug_model.sv"), str(ROOT / "model/ug_model_tb.sv")], check=True)
    rows = ["frequency_mhz,model_pp_pct,model_il_pp_mdb,transistor_pp_pct"]
    for frequency in FREQUENCIES_MHZ:
        wave_file = out / f"wave_{frequency:g}.csv"
        model = subprocess.run(["vvp", "-n", str(image), f"+vddio={vdd}", f"+ripple_mhz={frequency}", f"+wave={wave_file}"],
                               capture_output=True, text=True)
        if model.returncode:
            sys.exit(f"model-sweep: the model failed at {frequency} MHz: {model.stderr[-300:]}")
        wave = bench.read_model_wave(wave_file)
        time = wave["time_ns"] * 1e-9
        pair = 2 * wave["ib_rx_ma"]
        period = 1e-6 / frequency
        start = RIPPLE_START_NS * 1e-9 + period
        stop = start + 2 * period
        mean = pair[(time >= start) & (time <= stop)].mean()
        pp = 100 * fit.peak_to_peak(time, pair, start, stop) / mean
        loss = 1e3 * fit.peak_to_peak(time, wave["loss_tx_db"], start, stop)
        wave_file.unlink()
        rows.append(f"{frequency:g},{pp:.4f},{loss:.4f},{transistor[0] if frequency == 1 else ''}")
        print(f"{frequency:g} MHz: {pp:.3f} % of the pair current, {loss:.3f} mdB of insertion loss")
    (out / "ripple_sweep.csv").write_text("\n".join(rows) + "\n")
    print(f"transistors at 1 MHz: {transistor[0]} %; curve in {out / 'ripple_sweep.csv'}")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, fit.FitError, subprocess.CalledProcessError) as error:
        sys.exit(f"model-sweep: {error}")
