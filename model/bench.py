"""The model's command benches: transistor runs for the fit, and the shipped model against fresh transistor runs."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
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
    ("sparam_tx_more.txt", 0, 1, fit.MORE_IREF),
]
SPARAM_VECTORS = " ".join(f"S_{row}_{column}" for row in (1, 2, 3) for column in (1, 2, 3))
VALIDATION_TEMP_C = 85.0
RIPPLE_MHZ = (10.0, 100.0)
MODEL_SOURCES = ("model/ug_model.sv", "model/ug_model_tb.sv")


class BenchError(Exception):
    pass


# DECKS

def deck(source, netlist, header, control=None, params=None, temp=None):
    """A bench deck with signoff's cells ahead of the project's and the corner's header after the body, so its parameters win.

    params and temp come last of all, so that they win over the header's."""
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
    tail = [f".param {name}={value}" for name, value in (params or {}).items()]
    if temp is not None:
        tail.append(f".temp {temp:g}")
    return "\n".join([lines[0], f'.include "{netlist}"', text, f'.include "{header}"', *tail, ".end", ""])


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
    try:
        value = float(found[0])
    except ValueError:
        raise BenchError(f"the run printed {name} as {found[0]}") from None
    if not np.isfinite(value):
        raise BenchError(f"the run printed {name} as {found[0]}")
    return value


def signoff_setting():
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_HEADER"],
                os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_TEMP"]))
    except KeyError as error:
        raise BenchError(f"no {error.args[0]}: run under signoff") from None


# FIT RUNS

def fit_runs():
    """Transistor runs that model/fit.py reads, at signoff's corner and temperature."""
    folder, netlist, header, corner, temp = signoff_setting()
    run_ngspice(folder, "wake", deck("benches/wake.sp", netlist, header))
    run_ngspice(folder, "rail_ac", deck("benches/rail_ac.sp", netlist, header))
    run_ngspice(folder, "rail_dc", deck("benches/rail_dc.sp", netlist, header))
    run_ngspice(folder, "rail_levels", deck("benches/rail_levels.sp", netlist, header))
    sparam = deck("benches/sparam.sp", netlist, header, sparam_control())
    sparam = sparam.replace("{iref_ua*1u}", "{iref_scale*iref_ua*1u}").replace(".param isotx=0 isorx=1", ".param isotx=0 isorx=1 iref_scale=1")
    if "iref_scale*iref_ua" not in sparam:
        raise BenchError("the sparam deck no longer sets its reference current as {iref_ua*1u}")
    run_ngspice(folder, "sparam", sparam)

    vdd = float(os.environ["SIGNOFF_VDD"])
    (folder / "fit_run.txt").write_text(f"corner={corner}\ntemp_c={temp:g}\nvddio={vdd:g}\n")
    fitted = fit.fit_folder(folder)
    (folder / "fit_summary.txt").write_text(fit.summary(fitted))
    print(f"corner_temp_c = {temp:g}")
    print(fit.summary(fitted), end="")


# CHECK AGAINST THE TRANSISTORS

def model_image(folder, corner, temp):
    """The model testbench compiled with the shipped parameters of one corner at one temperature."""
    image = folder / f"ug_model_tb_{temp:g}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "model"), "-s", "ug_model_tb",
                               f'-Pug_model_tb.CORNER="{corner}"', f"-Pug_model_tb.TEMP_C={temp:.1f}",
                               "-o", str(image), *(str(ROOT / source) for source in MODEL_SOURCES)],
                              capture_output=True, text=True)
    if compiled.returncode:
        raise BenchError(f"the model does not compile: {compiled.stderr.strip()[-400:]}")
    return image


def run_model(folder, image, wave, vdd, stop_ns, ripple_mhz=None, write_ns=0.05):
    """One model run, with a steady rail or with the 50 mVpp square ripple at ripple_mhz."""
    ripple = ["+ripple_v=0"] if ripple_mhz is None else [f"+ripple_mhz={ripple_mhz:g}", "+ripple_v=0.05"]
    done = subprocess.run(["vvp", "-n", str(image), f"+vddio={vdd}", *ripple, f"+stop_ns={stop_ns:g}",
                           f"+write_ns={write_ns:g}", f"+wave={wave}"], cwd=folder, capture_output=True, text=True)
    if done.returncode or "FATAL" in done.stdout.upper() or "ERROR" in done.stdout.upper():
        raise BenchError(f"the model run failed: {done.stdout[-300:]}{done.stderr[-300:]}")
    return read_model_wave(folder / wave)


def ripple_window(ripple_mhz):
    """Two whole periods from a quarter period before the first rising edge at or after 1.5 us, as
    benches/ripple_freq.sp reads them at 10 and 100 MHz. The ripple's first edge rises at 100 ns."""
    period = 1e-6 / ripple_mhz
    edge = 100e-9 + period * np.ceil((1.5e-6 - 100e-9) / period - 1e-9)
    start = edge - 0.25 * period
    return start, start + 2 * period


def ripple_pct(time, pair, ripple_mhz):
    start, stop = ripple_window(ripple_mhz)
    window = (time >= start) & (time <= stop)
    if window.sum() < 3:
        raise BenchError(f"no samples in the read window at {ripple_mhz:g} MHz")
    mean = pair[window].mean()
    if mean <= 0:
        raise BenchError(f"no current in the read window at {ripple_mhz:g} MHz")
    return 100 * fit.peak_to_peak(time, pair, start, stop) / mean


def model_wakeup_ns(wave):
    time = wave["time_ns"] * 1e-9
    pair = 2 * wave["ib_rx_ma"]
    early = time < 1.2e-6
    return 1e9 * fit.settle_time(time[early], pair[early], fit.ENABLE_NS * 1e-9)


def error_pct(model, transistors):
    if transistors <= 0:
        raise BenchError(f"the transistor figure {transistors:g} is not positive")
    return 100 * abs(model - transistors) / transistors


def worst_error_pct(model, transistors):
    """The largest error of the model's figures against the transistors', over the same keys."""
    if not transistors or set(model) != set(transistors):
        raise BenchError("the model and the transistors were not run at the same points")
    return max(error_pct(model[key], transistors[key]) for key in transistors)


def check():
    folder, netlist, header, corner, temp = signoff_setting()
    vdd = float(os.environ["SIGNOFF_VDD"])

    # TRANSISTOR RUNS
    settle_ns = printed(run_ngspice(folder, "wake", deck("benches/wake.sp", netlist, header)), "settle_ns")
    validation_log = run_ngspice(folder, "wake_hot", deck("benches/wake.sp", netlist, header, temp=VALIDATION_TEMP_C))
    validation_ns = printed(validation_log, "settle_ns")

    # SHIPPED MODEL
    image = model_image(folder, corner, temp)
    wakeup_ns = model_wakeup_ns(run_model(folder, image, "model_wave.csv", vdd, 1200.0))
    hot_image = model_image(folder, corner, VALIDATION_TEMP_C)
    validation_model_ns = model_wakeup_ns(run_model(folder, hot_image, "model_wave_hot.csv", vdd, 1200.0))

    print(f"settle_ns = {settle_ns:.4g}")
    print(f"wakeup_ns = {wakeup_ns:.4g}")
    print(f"wakeup_error_pct = {error_pct(wakeup_ns, settle_ns):.3g}")
    print(f"hot_settle_ns = {validation_ns:.4g}")
    print(f"hot_wakeup_ns = {validation_model_ns:.4g}")
    print(f"wake_validation_pct = {error_pct(validation_model_ns, validation_ns):.3g}")


def ripple_check():
    folder, netlist, header, corner, temp = signoff_setting()
    vdd = float(os.environ["SIGNOFF_VDD"])

    # TRANSISTOR RUNS
    # The two rates run side by side, each writing its own waveform, to keep the bench's wall time
    # near one run's.
    def transistor_run(ripple_mhz):
        name = f"ripple_{ripple_mhz:g}"
        text = deck("benches/ripple_freq.sp", netlist, header, params={"ripple_mhz": ripple_mhz})
        if text.count("ripple_freq.txt") != 1:
            raise BenchError("benches/ripple_freq.sp does not write ripple_freq.txt exactly once")
        return printed(run_ngspice(folder, name, text.replace("ripple_freq.txt", f"{name}.txt")), "pair_pp_pct")

    with ThreadPoolExecutor(max_workers=len(RIPPLE_MHZ)) as pool:
        transistor_ripple = dict(zip(RIPPLE_MHZ, pool.map(transistor_run, RIPPLE_MHZ)))

    # SHIPPED MODEL
    image = model_image(folder, corner, temp)
    model_ripple = {}
    for ripple_mhz in RIPPLE_MHZ:
        stop_ns = 1e9 * ripple_window(ripple_mhz)[1] + 5.0
        ripple_wave = run_model(folder, image, f"model_ripple_{ripple_mhz:g}.csv", vdd, stop_ns, ripple_mhz)
        model_ripple[ripple_mhz] = ripple_pct(ripple_wave["time_ns"] * 1e-9, 2 * ripple_wave["ib_rx_ma"], ripple_mhz)

    for ripple_mhz in RIPPLE_MHZ:
        print(f"pair_pp_{ripple_mhz:g}mhz_pct = {transistor_ripple[ripple_mhz]:.4g}")
        print(f"model_pp_{ripple_mhz:g}mhz_pct = {model_ripple[ripple_mhz]:.4g}")
    print(f"ripple_error_pct = {worst_error_pct(model_ripple, transistor_ripple):.3g}")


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
        if sys.argv[1:] == ["fit"]:
            fit_runs()
        elif sys.argv[1:] == ["ripple"]:
            ripple_check()
        elif sys.argv[1:] == []:
            check()
        else:
            raise BenchError(f"unknown arguments {' '.join(sys.argv[1:])}")
    except (BenchError, fit.FitError, subprocess.CalledProcessError, KeyError, ValueError) as error:
        sys.exit(f"model bench: {error}")
