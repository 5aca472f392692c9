"""The model bench: transistor runs at signoff's corner, the fit, and the fitted model in Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fit  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SPARAM_STATES = [  # file, isotx, isorx, scale of iref
    ("sparam_tx.txt", 0, 1, 1.0),
    ("sparam_rx.txt", 1, 0, 1.0),
    ("sparam_gap.txt", 1, 1, 1.0),
    ("sparam_both_made.txt", 0, 0, 1.0),
    ("sparam_tx_more.txt", 0, 1, 1.1),
]
SPARAM_VECTORS = " ".join(f"S_{row}_{column}" for row in (1, 2, 3) for column in (1, 2, 3))


class BenchError(Exception):
    pass


def deck(source, netlist, header, control=None):
    """A bench deck with signoff's cells ahead of the project's and the corner's header last, so its parameters win."""
    lines = (ROOT / source).read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = re.match(r"(?i)\.include\s+(\S+)", line)
        if match:
            line = f'.include "{(ROOT / source).parent / match[1]}"'
        if line.strip().lower() == ".end":
            continue
        body.append(line)
    text = "\n".join(body)
    if control is not None:
        text = re.sub(r"(?ims)^\.control\b.*?^\.endc\b", lambda _: control, text)
    return "\n".join([lines[0], f'.include "{netlist}"', text, f'.include "{header}"', ".end", ""])


def sparam_control():
    # The check of benches/sparam.sp: the operating-point guide must not hold the detector against itself.
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "op",
             "let good_share = v(xtop.xreg.good) / v(vddio)",
             "if good_share lt 0.9", "  echo \"error: the operating-point guide held the rail-good detector against its own output\"",
             "  let good_share = guide_against_detector", "end"]
    for number, (name, isotx, isorx, scale) in enumerate(SPARAM_STATES):
        if number:
            lines += [f"alterparam isotx={isotx}", f"alterparam isorx={isorx}", f"alterparam iref_scale={scale}", "reset"]
        lines += ["sp lin 121 110e9 170e9", f"wrdata {name} {SPARAM_VECTORS}"]
    return "\n".join(lines + [".endc"])


def run_ngspice(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines()
              if re.search(r"^\s*(Error|Fatal)\b|error:|aborted|Timestep too small|failed!", line, re.I)]
    if done.returncode or errors:
        raise BenchError(f"ngspice {name}: {errors[0] if errors else f'exit {done.returncode}'}")
    return log


def printed(log, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
    if len(found) != 1:
        raise BenchError(f"the run printed {name} {len(found)} times")
    return float(found[0])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist, header = os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_HEADER"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    # TRANSISTOR RUNS
    wake_log = run_ngspice(folder, "wake", deck("benches/wake.sp", netlist, header))
    ripple_log = run_ngspice(folder, "ripple", deck("benches/ripple.sp", netlist, header))
    sparam = deck("benches/sparam.sp", netlist, header, sparam_control())
    sparam = sparam.replace("{iref_ua*1u}", "{iref_scale*iref_ua*1u}").replace(".param isotx=0 isorx=1", ".param isotx=0 isorx=1 iref_scale=1")
    if "iref_scale*iref_ua" not in sparam:
        raise BenchError("the sparam deck no longer sets its reference current as {iref_ua*1u}")
    run_ngspice(folder, "sparam", sparam)
    settle_ns = printed(wake_log, "settle_ns")
    ripple_pct = printed(ripple_log, "pair_pp_pct")

    # FIT
    wake = fit.read_wrdata(folder / "wake.txt", ["time", "v(en)", "pair"])
    base_ma = 0.5e3 * wake["pair"][-200:].mean()
    fitted = subprocess.run([sys.executable, str(ROOT / "model/fit.py"), str(folder), "--base-ma", f"{base_ma:.6g}",
                             "--more-ma", f"{1.1 * base_ma:.6g}", "--out", str(folder / "ug_model_params.svh")],
                            capture_output=True, text=True)
    if fitted.returncode:
        raise BenchError(fitted.stderr.strip() or "the fit failed")

    # MODEL IN ICARUS
    image = folder / "ug_model_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-s", "ug_model_tb", "-o", str(image),
                    str(ROOT / "model/ug_model.sv"), str(ROOT / "model/ug_model_tb.sv")], check=True)
    model = subprocess.run(["vvp", "-n", str(image), f"+vddio={vdd}", "+ripple_mhz=1", "+wave=model_wave.csv"],
                           cwd=folder, capture_output=True, text=True)
    if model.returncode or "FATAL" in model.stdout.upper():
        raise BenchError(f"the model run failed: {model.stdout[-300:]}{model.stderr[-300:]}")

    wave = read_model_wave(folder / "model_wave.csv")
    time = wave["time_ns"] * 1e-9
    pair = 2 * wave["ib_rx_ma"]
    wakeup = 1e9 * fit.settle_time(time[time < 1.2e-6], pair[time < 1.2e-6], 100e-9)
    start, stop = 2.2e-6, 4.2e-6
    mean = pair[(time >= start) & (time <= stop)].mean()
    model_ripple = 100 * fit.peak_to_peak(time, pair, start, stop) / mean
    loss_pp = 1e3 * fit.peak_to_peak(time, wave["loss_tx_db"], start, stop)

    print(fitted.stdout.strip())
    print(model.stdout.strip())
    print(f"settle_ns = {settle_ns:.4g}")
    print(f"wakeup_ns = {wakeup:.4g}")
    print(f"wakeup_error_pct = {100 * abs(wakeup - settle_ns) / settle_ns:.3g}")
    print(f"pair_pp_pct = {ripple_pct:.4g}")
    print(f"ripple_pp_pct = {model_ripple:.4g}")
    print(f"ripple_il_pp_mdb = {loss_pp:.3g}")


def read_model_wave(path):
    """Named columns of the model testbench's waveform file."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise BenchError(f"{path}: no data")
    names = lines[0].split(",")
    rows = [line.split(",") for line in lines[1:]]
    if any(len(row) != len(names) for row in rows):
        raise BenchError(f"{path}: rows do not match the header's {len(names)} columns")
    try:
        table = np.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: holds a value that is not finite")
    return {name: table[:, index] for index, name in enumerate(names)}


if __name__ == "__main__":
    try:
        main()
    except (BenchError, fit.FitError, subprocess.CalledProcessError, KeyError, ValueError) as error:
        sys.exit(f"model bench: {error}")
