"""Fits the real-number model's parameters to the transistor runs of make model-params, and measures waveforms."""

import argparse
import re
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
CORNERS = ("typical", "slow", "fast")
FIT_TEMPS_C = (-40.0, 27.0, 125.0)
ENABLE_NS = 100.0
MORE_IREF = 1.1
STEP_NS = 0.05            # the model's time step, for which the rail response is discretised
RAIL_FIT_HZ = (1e2, 5e9)
RAIL_PAIRS = 5            # starting pole pairs of the vector fit
RAIL_ITERATIONS = 20
RAIL_TERMS = 12           # room in the model for each fit's real poles and pole pairs
RAIL_FIT_TOLERANCE = 0.02
DC_VOLTS = np.round(np.arange(0.6, 3.6001, 0.05), 4)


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


# RAIL RESPONSE

@dataclass
class RailFit:
    poles: np.ndarray      # rad/s, real poles and one of each conjugate pair
    residues: np.ndarray   # A/V
    pair: np.ndarray       # True where the term stands for a conjugate pair
    direct: float          # A/V at infinite frequency
    dc: float              # A/V at zero frequency
    worst_error: float     # relative, over the fitted band


def _basis(s, poles):
    """Real-valued columns of 1/(s - p): one for a real pole, two for a pair."""
    columns = []
    for pole in poles:
        if pole.imag == 0:
            columns.append(1 / (s - pole))
        else:
            columns += [1 / (s - pole) + 1 / (s - pole.conjugate()), 1j / (s - pole) - 1j / (s - pole.conjugate())]
    return np.array(columns).T


def _solve(matrix, target):
    """Least squares in real form, with the columns scaled, since the poles span seven decades."""
    stacked = np.vstack([matrix.real, matrix.imag])
    scale = np.linalg.norm(stacked, axis=0)
    if np.any(scale == 0):
        raise FitError("a column of the rail fit is empty")
    solution, *_ = np.linalg.lstsq(stacked / scale, np.concatenate([target.real, target.imag]), rcond=None)
    return solution / scale


def vector_fit(frequency, response, pairs=RAIL_PAIRS, iterations=RAIL_ITERATIONS):
    """Stable poles and residues of a rational function through a frequency response (Gustavsen's vector fitting).

    Each pole stands once in the result, a pair by its member of positive imaginary part."""
    frequency = np.asarray(frequency, float)
    response = np.asarray(response, complex)
    if frequency.size < 4 * pairs + 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise FitError("the rail response needs rising, positive frequencies, more of them than the fit has unknowns")
    if not np.all(np.isfinite(response)) or np.any(response == 0):
        raise FitError("the rail response holds a zero or a value that is not finite")
    s = 2j * np.pi * frequency
    weight = 1 / np.abs(response)
    peaks = 2 * np.pi * np.logspace(np.log10(frequency[0]), np.log10(frequency[-1]), pairs)
    poles = [complex(-peak / 100, peak) for peak in peaks]

    # pole relocation: the zeros of the weighting function become the next poles
    for _ in range(iterations):
        phi = _basis(s, poles)
        columns = phi.shape[1]
        solution = _solve(np.hstack([phi, np.ones((len(s), 1)), -response[:, None] * phi]) * weight[:, None],
                          response * weight)
        weighting = solution[columns + 1:]
        state = np.zeros((columns, columns))
        feed = np.zeros(columns)
        index = 0
        for pole in poles:
            if pole.imag == 0:
                state[index, index] = pole.real
                feed[index] = 1
                index += 1
            else:
                state[index:index + 2, index:index + 2] = [[pole.real, pole.imag], [-pole.imag, pole.real]]
                feed[index] = 2
                index += 2
        zeros = np.linalg.eigvals(state - np.outer(feed, weighting))
        zeros = np.where(zeros.real > 0, -zeros.real + 1j * zeros.imag, zeros)
        real = sorted(zero.real for zero in zeros if abs(zero.imag) <= 1e-6 * abs(zero))
        paired = sorted((zero for zero in zeros if zero.imag > 1e-6 * abs(zero)), key=abs)
        poles = [complex(value, 0) for value in real] + paired

    # residues for the final poles
    phi = _basis(s, poles)
    solution = _solve(np.hstack([phi, np.ones((len(s), 1))]) * weight[:, None], response * weight)
    residues, pair, index = [], [], 0
    for pole in poles:
        if pole.imag == 0:
            residues.append(complex(solution[index], 0))
            index += 1
        else:
            residues.append(complex(solution[index], solution[index + 1]))
            index += 2
        pair.append(pole.imag != 0)
    poles, residues, pair = np.array(poles), np.array(residues), np.array(pair)
    direct = float(solution[-1])
    fitted = rail_response(frequency, poles, residues, pair, direct)
    worst = float(np.max(np.abs(fitted - response) / np.abs(response)))
    dc = float(rail_response(np.array([0.0]), poles, residues, pair, direct)[0].real)
    return RailFit(poles, residues, pair, direct, dc, worst)


def rail_response(frequency, poles, residues, pair, direct):
    s = 2j * np.pi * np.asarray(frequency, float)
    total = np.full(s.shape, complex(direct))
    for pole, residue, both in zip(poles, residues, pair):
        total += residue / (s - pole)
        if both:
            total += residue.conjugate() / (s - pole.conjugate())
    return total


def discretise(pole, residue, step):
    """Update coefficients of one term for an input that is linear between steps:
    x[k+1] = a x[k] + b0 u[k] + b1 u[k+1], with x = u * rest at rest."""
    a = np.exp(pole * step)
    b1 = residue * (a - 1 - pole * step) / (pole ** 2 * step)
    b0 = residue * (a - 1) / pole - b1
    return a, b0, b1, -residue / pole


def step_response(rail, step, fitted):
    """Dynamic part of the pair current (the fit's response less its DC gain) for a rail sampled every step, from rest."""
    total = (fitted.direct - fitted.dc) * rail
    for pole, residue, both in zip(fitted.poles, fitted.residues, fitted.pair):
        a, b0, b1, rest = discretise(pole, residue, step)
        state = rest * rail[0]
        states = np.empty(len(rail), complex)
        for index in range(len(rail)):
            states[index] = state
            if index + 1 < len(rail):
                state = a * state + b0 * rail[index] + b1 * rail[index + 1]
        total = total + (2 if both else 1) * states.real
    return total


def read_rail_ac(path):
    table = read_wrdata(path, ["frequency", "pair_re", "pair_im"])
    return table["frequency"], table["pair_re"] + 1j * table["pair_im"]


def fit_rail(frequency, response):
    band = (frequency >= RAIL_FIT_HZ[0]) & (frequency <= RAIL_FIT_HZ[1])
    fitted = vector_fit(frequency[band], response[band])
    if fitted.worst_error > RAIL_FIT_TOLERANCE:
        raise FitError(f"the rail fit misses the AC run by {fitted.worst_error:.1%}")
    if len(fitted.poles) > RAIL_TERMS:
        raise FitError(f"the rail fit has {len(fitted.poles)} terms, more than the model's {RAIL_TERMS}")
    return fitted


# DROPOUT AND RAIL-GOOD LEVELS

def dc_table(vddio, pair):
    """Pair current at DC_VOLTS from a DC sweep of the rail, in mA."""
    order = np.argsort(vddio)
    vddio, pair = vddio[order], pair[order]
    if vddio[0] > DC_VOLTS[0] + 0.01 or vddio[-1] < DC_VOLTS[-1] - 0.01:
        raise FitError(f"the DC sweep covers {vddio[0]:.3g} to {vddio[-1]:.3g} V, not {DC_VOLTS[0]:g} to {DC_VOLTS[-1]:g} V")
    if np.any(np.diff(vddio) <= 0):
        raise FitError("the DC sweep's rail does not rise")
    return 1e3 * np.interp(DC_VOLTS, vddio, pair)


@dataclass
class Levels:
    rise_v: float
    fall_v: float
    restart_ns: float
    io_fall_ns: float


def read_levels(log):
    values = {}
    for name in ("rise_v", "fall_v", "restart_ns", "io_fall_ns"):
        found = re.findall(rf"(?m)^{name} = (\S+)$", log)
        if len(found) != 1:
            raise FitError(f"the rail_levels run printed {name} {len(found)} times")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise FitError(f"the rail_levels run printed {name} as {found[0]}") from None
    levels = Levels(**values)
    if not levels.fall_v < levels.rise_v:
        raise FitError(f"the rail-good level falls at {levels.fall_v:g} V, not under its rise at {levels.rise_v:g} V")
    if levels.restart_ns <= 0 or levels.io_fall_ns < 0:
        raise FitError("the restart delay or io_ok's fall is negative")
    return levels


# ONE RUN OF THE FIT BENCH

@dataclass
class Fit:
    corner: str
    temp_c: float
    vddio: float
    wake: WakeFit
    rail: RailFit
    dc_ma: np.ndarray
    levels: Levels
    tables: dict
    per_ma: float


def fit_folder(folder):
    """Every fitted figure of one run of the model_fit bench."""
    folder = Path(folder)
    setting = folder / "fit_run.txt"
    if not setting.is_file():
        raise FitError(f"{setting}: no such file")
    words = dict(line.split("=", 1) for line in setting.read_text().split())
    try:
        corner, temp, vddio = words["corner"], float(words["temp_c"]), float(words["vddio"])
    except (KeyError, ValueError):
        raise FitError(f"{setting}: no corner, temp_c and vddio") from None
    wake_run = read_wrdata(folder / "wake.txt", ["time", "v(en)", "pair"])
    wake = fit_wake(wake_run["time"], wake_run["v(en)"], wake_run["pair"])
    rail = fit_rail(*read_rail_ac(folder / "rail_ac.txt"))
    dc_run = read_wrdata_sweep(folder / "rail_dc.txt")
    dc_ma = dc_table(dc_run["v(vddio)"], dc_run["pair"])
    log = folder / "rail_levels.log"
    if not log.is_file():
        raise FitError(f"{log}: no such file")
    levels = read_levels(log.read_text())
    networks = {}
    for state in (*STATES, "tx_more"):
        try:
            networks[state] = sparam_read.read_wrdata(folder / f"sparam_{state}.txt")
        except sparam_read.ReadError as error:
            raise FitError(str(error)) from None
    base_ma = 0.5 * wake.final_ma
    per_ma = loss_per_ma(networks, base_ma, MORE_IREF * base_ma)
    return Fit(corner, temp, vddio, wake, rail, dc_ma, levels, loss_tables(networks), per_ma)


def read_wrdata_sweep(path):
    """A DC sweep written by wrdata: the sweep falls, so its first column is not time."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise FitError(f"{path}: no data")
    header = lines[0].split()
    for name in ("v(vddio)", "pair"):
        if name not in header:
            raise FitError(f"{path}: no column {name}")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise FitError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != len(header) or not np.all(np.isfinite(table)):
        raise FitError(f"{path}: garbled")
    return {name: table[:, header.index(name)] for name in ("v(vddio)", "pair")}


def summary(fitted):
    rail = fitted.rail
    return "".join([
        f"dead_ns = {fitted.wake.dead_ns:.4g}\n",
        f"rise_ma_per_ns = {fitted.wake.rise_ma_per_ns:.4g}\n",
        f"tail_tau_ns = {fitted.wake.tail_tau_ns:.4g}\n",
        f"tail_amp = {fitted.wake.tail_amp:.4g}\n",
        f"rail_terms = {len(rail.poles)}\n",
        f"rail_fit_error_pct = {100 * rail.worst_error:.3g}\n",
        f"rail_dc_ua_per_v = {1e6 * rail.dc:.4g}\n",
        f"slow_ua_per_v = {1e3 * (np.interp(3.6, DC_VOLTS, fitted.dc_ma) - np.interp(3.0, DC_VOLTS, fitted.dc_ma)) / 0.6:.4g}\n",
        f"rise_v = {fitted.levels.rise_v:.4g}\n",
        f"fall_v = {fitted.levels.fall_v:.4g}\n",
        f"restart_ns = {fitted.levels.restart_ns:.4g}\n",
        f"loss_per_ma_db = {fitted.per_ma:.4g}\n",
    ])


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

def _set_lines(number, fitted):
    """Statements that load one corner and temperature into the model's tables."""
    wake, rail, levels = fitted.wake, fitted.rail, fitted.levels
    lines = [f"// {fitted.corner}, {fitted.temp_c:g} C",
             f"fit_vddio[{number}] = {fitted.vddio:.6g};",
             f"fit_final_ma[{number}] = {wake.final_ma:.6g};",
             f"fit_dead_ns[{number}] = {wake.dead_ns:.6g};",
             f"fit_rise_ma_per_ns[{number}] = {wake.rise_ma_per_ns:.6g};",
             f"fit_tail_amp[{number}] = {wake.tail_amp:.6g};",
             f"fit_tail_tau_ns[{number}] = {wake.tail_tau_ns:.6g};",
             f"fit_rise_v[{number}] = {levels.rise_v:.6g};",
             f"fit_fall_v[{number}] = {levels.fall_v:.6g};",
             f"fit_restart_ns[{number}] = {levels.restart_ns:.6g};",
             f"fit_io_fall_ns[{number}] = {levels.io_fall_ns:.6g};",
             f"fit_loss_per_ma[{number}] = {fitted.per_ma:.6g};",
             f"rail_direct_ma_per_v[{number}] = {1e3 * (rail.direct - rail.dc):.9g};"]
    for term, (pole, residue, both) in enumerate(zip(rail.poles, rail.residues, rail.pair)):
        a, b0, b1, rest = discretise(pole, 1e3 * residue, STEP_NS * 1e-9)
        index = number * RAIL_TERMS + term
        for name, value in (("a", a), ("b0", b0), ("b1", b1), ("rest", rest)):
            lines.append(f"rail_{name}_re[{index}] = {value.real:.12g}; rail_{name}_im[{index}] = {value.imag:.12g};")
        lines.append(f"rail_weight[{index}] = {2 if both else 1};")
    lines += [f"dc_ma[{number * len(DC_VOLTS) + k}] = {value:.7g};" for k, value in enumerate(fitted.dc_ma)]
    for state_number, state in enumerate(STATES):
        for port, name in enumerate(("loss_tx_table", "loss_rx_table")):
            start = (number * len(STATES) + state_number) * len(FREQUENCIES_GHZ)
            lines += [f"{name}[{start + k}] = {value:.5f};" for k, value in enumerate(fitted.tables[state][port])]
    return lines


def parameters(fits, source="make model-params"):
    """The model's parameter file: statements for every corner at every fit temperature, in the order the model indexes them."""
    lines = [f"// Generated by model/fit.py from the transistor runs of {source}; do not edit.",
             "// Statements of the model's initial block, one group for each corner at each fit temperature."]
    for corner_number, corner in enumerate(CORNERS):
        for temp_number, temp in enumerate(FIT_TEMPS_C):
            if (corner, temp) not in fits:
                raise FitError(f"no fit run of {corner} at {temp:g} C")
            lines += _set_lines(corner_number * len(FIT_TEMPS_C) + temp_number, fits[(corner, temp)])
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", type=Path, nargs="+", help="run folders of the model_fit bench, one for each corner and fit temperature")
    parser.add_argument("--out", type=Path, required=True, help="the parameter file to write")
    parser.add_argument("--source", default="make model-params", help="the run named in the file's first line")
    arguments = parser.parse_args(argv)
    fits = {}
    try:
        for folder in arguments.folders:
            fitted = fit_folder(folder)
            key = (fitted.corner, fitted.temp_c)
            if key in fits:
                raise FitError(f"two fit runs of {fitted.corner} at {fitted.temp_c:g} C")
            fits[key] = fitted
        text = parameters(fits, arguments.source)
    except FitError as error:
        sys.exit(f"fit: {error}")
    arguments.out.write_text(text)
    for (corner, temp), fitted in sorted(fits.items()):
        print(f"{corner} {temp:g} C: " + ", ".join(summary(fitted).strip().splitlines()))


if __name__ == "__main__":
    main()
