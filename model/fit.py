"""Fits the real-number model's parameters to one corner's transistor runs, and measures waveforms."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import sparam_read  # noqa: E402

SETTLE_BAND = 0.03
FINAL_WINDOW_NS = 200.0
RAMP_LEVELS = (0.10, 0.30)
TAIL_BAND = (0.01, 0.30)
TAIL_POINTS = 10
RIPPLE_PEAK_NS = 20.0
FREQUENCIES_GHZ = np.arange(110.0, 170.1, 5.0)
STATES = ("both_made", "tx", "rx", "gap")


class FitError(Exception):
    pass


# READERS

def read_wrdata(path, names):
    """Named columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise FitError(f"{path}: no data")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise FitError(f"{path}: no column {', '.join(missing)} in {' '.join(header)}")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise FitError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != len(header):
        raise FitError(f"{path}: rows do not match the header's {len(header)} columns")
    if not np.all(np.isfinite(table)):
        raise FitError(f"{path}: holds a value that is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise FitError(f"{path}: time does not rise")
    return {name: table[:, header.index(name)] for name in names}


# MEASURES

def crossing(time, signal, level, rising=True, after=None):
    """First time, after the given one, at which the signal passes the level in the given sense."""
    start = 0 if after is None else np.searchsorted(time, after)
    above = signal[start:] >= level if rising else signal[start:] <= level
    hits = np.nonzero(above[1:] & ~above[:-1])[0]
    if len(hits) == 0:
        raise FitError(f"the signal never {'rises' if rising else 'falls'} through {level:.4g}")
    index = start + hits[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def settle_time(time, signal, start, band=SETTLE_BAND, window=FINAL_WINDOW_NS * 1e-9):
    """Time from start until the signal last leaves the band about its final value, the mean of the last window."""
    if time[-1] - time[0] < 2 * window:
        raise FitError("the run is too short to read a final value")
    final = signal[time >= time[-1] - window].mean()
    if final == 0:
        raise FitError("the final value is zero")
    outside = np.abs(signal / final - 1) > band
    outside[time < start] = False
    if not outside.any():
        raise FitError("the signal is never outside the band after the start")
    last = np.nonzero(outside)[0][-1]
    if last + 1 >= len(time):
        raise FitError("the signal never settles into the band")
    error_here, error_next = abs(signal[last] / final - 1), abs(signal[last + 1] / final - 1)
    fraction = (error_here - band) / (error_here - error_next)
    return time[last] + fraction * (time[last + 1] - time[last]) - start


def peak_to_peak(time, signal, start, stop):
    window = (time >= start) & (time <= stop)
    if window.sum() < 3:
        raise FitError(f"no points from {start:.4g} to {stop:.4g} s")
    return signal[window].max() - signal[window].min()


# WAKE-UP

@dataclass
class WakeFit:
    final_ma: float
    dead_ns: float
    rise_ma_per_ns: float
    tail_amp: float
    tail_tau_ns: float


def fit_wake(time, enable, pair):
    """Dead time, current slew and exponential tail of the pair current after the enable edge."""
    t_enable = crossing(time, enable, 0.5 * enable.max())
    final = pair[time >= time[-1] - FINAL_WINDOW_NS * 1e-9].mean()
    if final <= 0:
        raise FitError("the pair carries no current at the end of the run")

    # slew: a straight line through two early levels of the current's rise
    low, high = (crossing(time, pair, level * final, after=t_enable) for level in RAMP_LEVELS)
    rise = (RAMP_LEVELS[1] - RAMP_LEVELS[0]) * final / (high - low)
    dead = low - RAMP_LEVELS[0] * final / rise - t_enable

    # tail: the error decays exponentially once the current is past the slew
    error = 1 - pair / final
    tail = (time > high) & (error > TAIL_BAND[0]) & (error < TAIL_BAND[1])
    if tail.sum() < TAIL_POINTS:
        raise FitError(f"only {tail.sum()} points on the tail from {TAIL_BAND[1]:.0%} to {TAIL_BAND[0]:.0%}")
    slope, intercept = np.polyfit(time[tail] - t_enable - dead, np.log(error[tail]), 1)
    if slope >= 0:
        raise FitError("the tail does not decay")
    return WakeFit(final * 1e3, dead * 1e9, rise * 1e3 * 1e-9, float(np.exp(intercept)), -1e9 / slope)


# RIPPLE

@dataclass
class RippleFit:
    vddio: float
    slow_ua_per_v: float
    fast_ua_per_v: float
    tau_ns: float


def fit_ripple(time, vddio, pair, settle_start):
    """Rail sensitivity of the pair current: at once after a rail edge, and once settled."""
    # The levels come from the settled part alone, since the rail may ramp up from zero before it.
    late = vddio[time >= settle_start]
    if late.size < 3:
        raise FitError("no rail samples after the start")
    middle = 0.5 * (late.max() + late.min())
    step = late.max() - late.min()
    if step <= 0:
        raise FitError("the rail does not move")
    edges = []
    for rising in (True, False):
        after = settle_start
        while True:
            try:
                edge = crossing(time, vddio, middle, rising, after)
            except FitError:
                break
            edges.append((edge, 1 if rising else -1))
            after = edge + 1e-9
    edges.sort()
    if len(edges) < 3:
        raise FitError(f"only {len(edges)} rail edges after the start")

    slow, fast, tau = [], [], []
    for (edge, sense), (next_edge, _) in zip(edges, edges[1:]):
        half = next_edge - edge
        before = pair[(time > edge - 0.25 * half) & (time < edge - 2e-9)].mean()
        settled = pair[(time > next_edge - 0.25 * half) & (time < next_edge - 2e-9)].mean()
        whole = (time > edge) & (time < next_edge - 2e-9)
        area = np.trapezoid(pair[whole] - settled, time[whole])
        # The peak is taken on the side of the decaying tail. A spike of a few ns the
        # other way at the edge itself is left out, since the model carries no such term.
        window = (time > edge) & (time < edge + RIPPLE_PEAK_NS * 1e-9)
        deviation = (pair[window] - settled) * np.sign(area)
        peak = np.sign(area) * deviation.max() if deviation.size else 0.0
        if area == 0 or peak == 0 or area / peak <= 0:
            raise FitError(f"the response to the rail edge at {edge:.4g} s does not decay")
        slow.append(sense * (settled - before) / step)
        fast.append(sense * (peak + settled - before) / step)
        tau.append(area / peak)
    return RippleFit(middle, 1e6 * float(np.mean(slow)), 1e6 * float(np.mean(fast)), 1e9 * float(np.mean(tau)))


# RF

def loss_tables(networks):
    """Loss from ANT to TX and to RX at each table frequency, per state."""
    tables = {}
    for state in STATES:
        if state not in networks:
            raise FitError(f"no S-parameters of the {state} state")
        network = networks[state]
        frequency = network.f / 1e9
        if frequency[0] > FREQUENCIES_GHZ[0] + 1e-3 or frequency[-1] < FREQUENCIES_GHZ[-1] - 1e-3:
            raise FitError(f"the {state} sweep does not cover {FREQUENCIES_GHZ[0]:g} to {FREQUENCIES_GHZ[-1]:g} GHz")
        tables[state] = tuple(np.interp(FREQUENCIES_GHZ, frequency, sparam_read.loss_db(network, port)) for port in (2, 3))
    return tables


def loss_per_ma(networks, base_ma, more_ma):
    """Change of the TX path's loss at 140 GHz per mA of each isolating device's base current."""
    if more_ma <= base_ma:
        raise FitError("the second S-parameter run has no more base current")
    index = sparam_read.at(networks["tx"], sparam_read.IL_FREQUENCY)
    return (sparam_read.loss_db(networks["tx_more"], 2)[index] - sparam_read.loss_db(networks["tx"], 2)[index]) / (more_ma - base_ma)


# PARAMETERS

def parameters(wake, ripple, tables, per_ma):
    lines = [
        "// Generated by model/fit.py from one corner's transistor runs; do not edit.",
        f"localparam real FINAL_MA = {wake.final_ma:.6g};",
        f"localparam real T_DEAD_NS = {wake.dead_ns:.6g};",
        f"localparam real RISE_MA_PER_NS = {wake.rise_ma_per_ns:.6g};",
        f"localparam real TAIL_AMP = {wake.tail_amp:.6g};",
        f"localparam real TAIL_TAU_NS = {wake.tail_tau_ns:.6g};",
        f"localparam real VDDIO_FIT = {ripple.vddio:.6g};",
        f"localparam real RIPPLE_SLOW_UA_PER_V = {ripple.slow_ua_per_v:.6g};",
        f"localparam real RIPPLE_FAST_UA_PER_V = {ripple.fast_ua_per_v:.6g};",
        f"localparam real RIPPLE_TAU_NS = {ripple.tau_ns:.6g};",
        f"localparam real LOSS_PER_MA = {per_ma:.6g};",
        "initial begin",
    ]
    for number, state in enumerate(STATES):
        for port, name in enumerate(("loss_tx_table", "loss_rx_table")):
            values = tables[state][port]
            lines += [f"  {name}[{number * len(FREQUENCIES_GHZ) + k}] = {value:.5f};" for k, value in enumerate(values)]
    lines.append("end")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="run folder with wake.txt, ripple.txt and the sparam_*.txt files")
    parser.add_argument("--base-ma", type=float, required=True, help="each device's base current in the sparam runs")
    parser.add_argument("--more-ma", type=float, required=True, help="the same in the run of sparam_tx_more.txt")
    parser.add_argument("--out", type=Path, required=True, help="the parameter file to write")
    arguments = parser.parse_args(argv)
    try:
        wake_run = read_wrdata(arguments.folder / "wake.txt", ["time", "v(en)", "pair"])
        wake = fit_wake(wake_run["time"], wake_run["v(en)"], wake_run["pair"])
        ripple_run = read_wrdata(arguments.folder / "ripple.txt", ["time", "v(vddio)", "pair"])
        ripple = fit_ripple(ripple_run["time"], ripple_run["v(vddio)"], ripple_run["pair"], 1.1e-6)
        networks = {}
        for state in (*STATES, "tx_more"):
            try:
                networks[state] = sparam_read.read_wrdata(arguments.folder / f"sparam_{state}.txt")
            except sparam_read.ReadError as error:
                raise FitError(str(error)) from None
        tables = loss_tables(networks)
        per_ma = loss_per_ma(networks, arguments.base_ma, arguments.more_ma)
    except FitError as error:
        sys.exit(f"fit: {error}")
    arguments.out.write_text(parameters(wake, ripple, tables, per_ma))
    print(f"dead_ns = {wake.dead_ns:.4g}")
    print(f"rise_ma_per_ns = {wake.rise_ma_per_ns:.4g}")
    print(f"tail_tau_ns = {wake.tail_tau_ns:.4g}")
    print(f"tail_amp = {wake.tail_amp:.4g}")
    print(f"ripple_fast_ua_per_v = {ripple.fast_ua_per_v:.4g}")
    print(f"ripple_slow_ua_per_v = {ripple.slow_ua_per_v:.4g}")
    print(f"ripple_tau_ns = {ripple.tau_ns:.4g}")
    print(f"loss_per_ma_db = {per_ma:.4g}")


if __name__ == "__main__":
    main()
