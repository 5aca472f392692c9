"""Switching time of each toggle of a route run, from the tr edge and from the rise of ready."""

import argparse
import sys
from pathlib import Path

import numpy as np

WAVE_FILE = "route_wave.txt"
COLUMNS = ("time", "v(tr)", "v(ready)", "ib1", "ib2", "ib3", "ib4", "vb1", "vb2", "vb3", "vb4")
LEAST_SWING = 0.5

# selected branch after the edge: (released pair, isolating pair), devices counted from 0
PAIRS = {"TX": ((0, 1), (2, 3)), "RX": ((2, 3), (0, 1))}


class ReadError(Exception):
    pass


def read_wave(path):
    """time, tr, ready, base currents and base voltages of Q1 to Q4, from the route bench's wrdata file."""
    path = Path(path)
    if path.is_dir():
        path = path / WAVE_FILE
    if not path.is_file():
        raise ReadError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or tuple(lines[0].split()) != COLUMNS:
        raise ReadError(f"{path}: header is not {' '.join(COLUMNS)}")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise ReadError(f"{path}: {error}") from None
    if table.ndim != 2 or len(table) < 2 or table.shape[1] != len(COLUMNS) or not np.all(np.isfinite(table)):
        raise ReadError(f"{path}: rows do not hold {len(COLUMNS)} finite numbers")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ReadError(f"{path}: time does not rise")
    return table[:, 0], table[:, 1], table[:, 2], table[:, 3:7], table[:, 7:]


def edges(time, signal, name):
    """[(time, rising)] where the signal crosses the middle of its swing."""
    low, high = signal.min(), signal.max()
    if high - low < LEAST_SWING:
        raise ReadError(f"{name} never switches")
    above = signal > (low + high) / 2
    found = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        share = ((low + high) / 2 - signal[index]) / (signal[index + 1] - signal[index])
        found.append((time[index] + share * (time[index + 1] - time[index]), bool(above[index + 1])))
    return found


# A released base is judged by its voltage, not its current. Its shifter's output rises over
# several ns, so the pull-down is only partly on while the base discharges, and at a given base
# voltage it removes a small part of the current that the bias_loss sweep sees there.
def within(time, currents, voltages, released, isolating, release_limit, iso_limit):
    """Time after which the released pair's base voltages stay under release_limit and the isolating pair's currents over iso_limit."""
    margins = np.column_stack([release_limit - voltages[:, released], currents[:, isolating] - iso_limit])
    failed = np.flatnonzero((margins <= 0).any(axis=1))
    if len(failed) == 0:
        raise ReadError("the path was never broken after the edge")
    last = failed[-1]
    if last == len(time) - 1:
        raise ReadError("the path is not within 0.1 dB at the end of the toggle")
    crossings = [
        time[last] + (0 - before) / (after - before) * (time[last + 1] - time[last])
        for before, after in zip(margins[last], margins[last + 1])
        if before <= 0
    ]
    return max(crossings)


def toggles(time, tr, ready, currents, voltages, release_limit, iso_limit):
    """[(branch, edge, ready rise, within 0.1 dB)] for every tr edge, times in seconds."""
    tr_edges = edges(time, tr, "tr")
    ready_rises = [at for at, rising in edges(time, ready, "ready") if rising]
    found = []
    for number, (edge, rising) in enumerate(tr_edges):
        end = tr_edges[number + 1][0] if number + 1 < len(tr_edges) else time[-1]
        branch = "TX" if rising else "RX"
        rise = [at for at in ready_rises if edge < at <= end]
        if not rise:
            raise ReadError(f"toggle {number + 1} to {branch}: ready does not rise before the next edge")
        inside = (time >= edge) & (time <= end)
        try:
            made = within(time[inside], currents[inside], voltages[inside], *PAIRS[branch], release_limit, iso_limit)
        except ReadError as error:
            raise ReadError(f"toggle {number + 1} to {branch}: {error}") from None
        found.append((branch, edge, rise[0], made))
    if not found:
        raise ReadError("tr has no edge")
    return found


def worst(found):
    """Longest time in seconds from the tr edge, and from the rise of ready, to the path within 0.1 dB."""
    return max(made - edge for _, edge, _, made in found), max(made - rise for _, _, rise, made in found)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("wave", help=f"the route run's folder or its {WAVE_FILE}")
    parser.add_argument("--release-v", type=float, required=True, help="released pair's base voltage at 0.1 dB (bias_loss release_base_v)")
    parser.add_argument("--iso-ma", type=float, required=True, help="isolating pair's base current at 0.1 dB (bias_loss iso_ma)")
    args = parser.parse_args()
    if not args.release_v > 0 or not args.iso_ma > 0:
        sys.exit("switching: both limits must be positive")
    try:
        time, tr, ready, currents, voltages = read_wave(args.wave)
        found = toggles(time, tr, ready, currents, voltages, args.release_v, args.iso_ma * 1e-3)
    except ReadError as error:
        sys.exit(f"switching: {error}")

    for number, (branch, edge, rise, made) in enumerate(found, 1):
        print(f"toggle {number} to {branch}: tr edge {edge * 1e9:.2f} ns, within 0.1 dB {made * 1e9:.2f} ns, ready {rise * 1e9:.2f} ns")
        print(f"switch_ns_{number} = {(made - edge) * 1e9:.3f}")
        print(f"from_ready_ns_{number} = {(made - rise) * 1e9:.3f}")
    from_tr, from_ready = worst(found)
    print(f"switch_ns = {from_tr * 1e9:.3f}")
    print(f"from_ready_ns = {from_ready * 1e9:.3f}")


if __name__ == "__main__":
    main()
