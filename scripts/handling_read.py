"""Reads the handling bench's transients and prints the compression and isolation under drive."""

import os
import sys
from pathlib import Path

import numpy as np

FREQUENCY = 140e9
R0 = 50.0
READ_CYCLES = 8            # whole cycles read at the end of each power step
SAMPLES_PER_CYCLE = 64
SOURCE_TOLERANCE_DB = 0.1
QUIET_DBM = -100           # pdbm below this marks the quiet start
QUIET_CYCLES = 3           # whole cycles that must stay quiet before the drive
START_SHARE = 0.01         # and hold the base currents this close to the operating point
ISOLATION_DBM = 10.0
LOWEST_DBM = -10.0         # the sweep must start at or under this
REFERENCE_DBM = 10.0       # the low-power gain is the highest at or under this
TOP_DBM = 23.0             # and reach this, so a run cut short never reads as uncompressed
LONG_MIN_NS = 4.5          # a single drive at least this long is the study's long drive

COLUMNS = ["time", "v(pdbm)", "v(src)", "v(tx)", "v(rx)", "ib1", "ib2", "ib3", "ib4", "v(xtop.vbase)"]

# state: (file, made port, off port, base currents of the isolating pair)
STATES = {
    "tx": ("handling_tx.txt", "v(tx)", "v(rx)", ("ib3", "ib4")),
    "rx": ("handling_rx.txt", "v(rx)", "v(tx)", ("ib1", "ib2")),
}


class ReadError(Exception):
    pass


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise ReadError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ReadError(f"{path}: no data")
    names = lines[0].split()
    if names != COLUMNS:
        raise ReadError(f"{path}: header {names} is not {COLUMNS}")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise ReadError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != len(names):
        raise ReadError(f"{path}: rows do not match the header's {len(names)} columns")
    if not np.all(np.isfinite(table)):
        raise ReadError(f"{path}: holds a value that is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ReadError(f"{path}: time does not rise")
    return {name: table[:, index] for index, name in enumerate(names)}


def quiet_start(data):
    """The base currents must hold their operating point until the drive starts.

    A transient that leaves the operating point on its own, as ngspice's VBIC did with its epi
    charge in reverse saturation, would otherwise be read as the macro's answer to the drive.
    """
    time = data["time"]
    quiet = data["v(pdbm)"] <= QUIET_DBM
    end = np.argmin(quiet) if not quiet.all() else len(quiet)
    if end == 0 or time[end - 1] * FREQUENCY < QUIET_CYCLES - 1e-6:
        raise ReadError(f"the run is quiet for under {QUIET_CYCLES} cycles before the drive")
    for name in ("ib1", "ib2", "ib3", "ib4"):
        start = data[name][0]
        drift = np.max(np.abs(data[name][:end] - start))
        if abs(start) > 1e-4 and drift > START_SHARE * abs(start):
            raise ReadError(f"{name} moved {drift * 1e6:.1f} uA from {start * 1e3:.3f} mA before the drive")


def plateaus(data):
    """(power in dBm, first time, last time) of each stretch at one driven power."""
    power = data["v(pdbm)"]
    time = data["time"]
    found = []
    start = 0
    for index in range(1, len(power) + 1):
        if index == len(power) or abs(power[index] - power[start]) > 1e-6:
            if power[start] > QUIET_DBM and index - start > 1:
                found.append((round(float(power[start]), 3), time[start], time[index - 1]))
            start = index
    return found


def phasor(data, name, start, stop):
    """Complex amplitude at FREQUENCY over whole cycles from start to stop, from a uniform resampling."""
    cycles = round((stop - start) * FREQUENCY)
    grid = start + np.arange(cycles * SAMPLES_PER_CYCLE) / (SAMPLES_PER_CYCLE * FREQUENCY)
    values = np.interp(grid, data["time"], data[name])
    return 2 * np.mean(values * np.exp(-2j * np.pi * FREQUENCY * grid))


def window(first, last, cycles):
    """The last whole cycles inside a plateau, counted from time zero, so each starts at a zero crossing."""
    stop = np.floor(last * FREQUENCY + 1e-6) / FREQUENCY
    start = stop - cycles / FREQUENCY
    if start < first - 1e-15:
        raise ReadError(f"a plateau from {first:.4g} s to {last:.4g} s is shorter than {cycles} cycles")
    return start, stop


def dbm(watts):
    if watts <= 0:
        raise ReadError("a power that is not positive")
    return 10 * np.log10(watts / 1e-3)


def point(data, made, off, pair, power, start, stop):
    """One power step: available power, output power, gain, isolation and the isolating pair's current."""
    available = dbm(abs(phasor(data, "v(src)", start, stop)) ** 2 / (8 * R0))
    if abs(available - power) > SOURCE_TOLERANCE_DB:
        raise ReadError(f"source reads {available:.3f} dBm on the {power:g} dBm step")
    output = dbm(abs(phasor(data, made, start, stop)) ** 2 / (2 * R0))
    leak = dbm(abs(phasor(data, off, start, stop)) ** 2 / (2 * R0))
    inside = (data["time"] >= start) & (data["time"] <= stop)
    pair_ma = max(np.mean(data[name][inside]) for name in pair) * 1e3
    return {
        "p_in_dbm": power,
        "p_out_dbm": output,
        "gain_db": output - available,
        "isolation_db": available - leak,
        "ib_iso_ma": pair_ma,
    }


def sweep(data, made, off, pair):
    """Points of the power staircase, lowest power first, with compression against the low-power gain."""
    quiet_start(data)
    steps = plateaus(data)
    if len(steps) < 2:
        raise ReadError(f"{len(steps)} power steps, a sweep needs at least two")
    powers = [power for power, _, _ in steps]
    if any(later <= earlier for earlier, later in zip(powers, powers[1:])):
        raise ReadError(f"powers {powers} do not rise")
    if powers[0] > LOWEST_DBM or powers[-1] < TOP_DBM:
        raise ReadError(f"powers {powers} do not run from {LOWEST_DBM:g} dBm to {TOP_DBM:g} dBm")
    points = []
    for power, first, last in steps:
        points.append(point(data, made, off, pair, power, *window(first, last, READ_CYCLES)))
    # Take the highest gain up to +10 dBm as the reference, not the -10 dBm point alone. At the
    # project's reltol the lowest drive reads up to 0.09 dB under the .ac loss, which would put
    # P1dB higher by a tenth of a dB.
    reference = max(item["gain_db"] for item in points if item["p_in_dbm"] <= REFERENCE_DBM)
    for item in points:
        item["compression_db"] = item["gain_db"] - reference
    return points


def p1db(points):
    """Input power where the gain first falls 1 dB under the low-power gain, and whether it is only a lower bound."""
    if points[0]["compression_db"] <= -1:
        raise ReadError(f"the gain at {points[0]['p_in_dbm']:g} dBm is already 1 dB under the low-power gain")
    for earlier, later in zip(points, points[1:]):
        if later["compression_db"] <= -1:
            share = (earlier["compression_db"] + 1) / (earlier["compression_db"] - later["compression_db"])
            return earlier["p_in_dbm"] + share * (later["p_in_dbm"] - earlier["p_in_dbm"]), False
    return points[-1]["p_in_dbm"], True


def at_power(points, power):
    for item in points:
        if abs(item["p_in_dbm"] - power) < 1e-6:
            return item
    raise ReadError(f"no {power:g} dBm step")


def sweep_figures(folder):
    figures, notes, tables = {}, [], {}
    for state, (file, made, off, pair) in STATES.items():
        points = sweep(read_wrdata(Path(folder) / file), made, off, pair)
        compression, bound = p1db(points)
        if bound:
            notes.append(f"the {state} gain never fell 1 dB up to {compression:g} dBm, so p1db_{state}_dbm is only a lower bound")
        driven = at_power(points, ISOLATION_DBM)
        figures[f"p1db_{state}_dbm"] = compression
        figures[f"iso_10dbm_{state}_db"] = driven["isolation_db"]
        figures[f"gain_low_{state}_db"] = points[0]["gain_db"] - points[0]["compression_db"]
        figures[f"ib_iso_10dbm_{state}_ma"] = driven["ib_iso_ma"]
        tables[state] = points
    steps = [[item["p_in_dbm"] for item in points] for points in tables.values()]
    if steps[0] != steps[1]:
        raise ReadError(f"the states were stepped differently, {steps[0]} and {steps[1]}")
    figures["p1db_dbm"] = min(figures["p1db_tx_dbm"], figures["p1db_rx_dbm"])
    figures["iso_10dbm_db"] = min(figures["iso_10dbm_tx_db"], figures["iso_10dbm_rx_db"])
    return figures, notes, tables


def long_figures(folder):
    """The TX state under one long drive: isolation and the isolating pair's current early and late."""
    _, made, off, pair = STATES["tx"]
    data = read_wrdata(Path(folder) / STATES["tx"][0])
    quiet_start(data)
    steps = plateaus(data)
    if len(steps) != 1:
        raise ReadError(f"{len(steps)} power steps in the long drive, which holds one")
    power, first, last = steps[0]
    if (last - first) * 1e9 < LONG_MIN_NS:
        raise ReadError(f"the long drive lasts {(last - first) * 1e9:.3g} ns, under {LONG_MIN_NS:g} ns")
    early_start = np.ceil(first * FREQUENCY - 1e-6) / FREQUENCY + READ_CYCLES / FREQUENCY
    early = point(data, made, off, pair, power, early_start, early_start + READ_CYCLES / FREQUENCY)
    late = point(data, made, off, pair, power, *window(first, last, READ_CYCLES))
    series = []
    nanoseconds = np.arange(0.0, (last - first) * 1e9, 1.0)
    for offset in nanoseconds:
        start = np.ceil((first + offset * 1e-9) * FREQUENCY - 1e-6) / FREQUENCY + READ_CYCLES / FREQUENCY
        stop = start + READ_CYCLES / FREQUENCY
        if stop <= last:
            item = point(data, made, off, pair, power, start, stop)
            item["time_ns"] = (start - first) * 1e9
            item["vbase_v"] = float(np.interp(stop, data["time"], data["v(xtop.vbase)"]))
            series.append(item)
    figures = {
        "long_ns": (last - first) * 1e9,
        "iso_early_db": early["isolation_db"],
        "iso_late_db": late["isolation_db"],
        "ib_iso_early_ma": early["ib_iso_ma"],
        "ib_iso_late_ma": late["ib_iso_ma"],
        "gain_early_db": early["gain_db"],
        "gain_late_db": late["gain_db"],
    }
    return figures, series


def write_table(path, tables):
    path.parent.mkdir(parents=True, exist_ok=True)
    keys = ["p_in_dbm", "p_out_dbm", "gain_db", "compression_db", "isolation_db", "ib_iso_ma"]
    lines = ["state," + ",".join(keys)]
    for state, points in tables.items():
        for item in points:
            lines.append(state + "," + ",".join(f"{item[key]:.4f}" for key in keys))
    path.write_text("\n".join(lines) + "\n")


def write_series(path, series):
    path.parent.mkdir(parents=True, exist_ok=True)
    keys = ["time_ns", "gain_db", "isolation_db", "ib_iso_ma", "vbase_v"]
    lines = [",".join(keys)] + [",".join(f"{item[key]:.5f}" for key in keys) for item in series]
    path.write_text("\n".join(lines) + "\n")


def is_long(folder):
    """A long drive writes the TX file alone, with one plateau. A sweep whose RX run failed still has many."""
    tx = Path(folder) / STATES["tx"][0]
    if (Path(folder) / STATES["rx"][0]).exists() or not tx.is_file():
        return False
    return len(plateaus(read_wrdata(tx))) == 1


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or not folder.is_dir():
        sys.exit(f"handling_read: no run folder ({folder})")
    run = "_".join(filter(None, (os.environ.get("SIGNOFF_CORNER", "run"), os.environ.get("SIGNOFF_TEMP"))))
    output = Path(os.environ.get("HANDLING_OUT", "build/handling"))
    try:
        if is_long(folder):
            figures, series = long_figures(folder)
            write_series(output / f"handling_long_{run}.csv", series)
            notes = []
        else:
            figures, notes, tables = sweep_figures(folder)
            write_table(output / f"handling_{run}.csv", tables)
    except ReadError as error:
        sys.exit(f"handling_read: {error}")

    for note in notes:
        print(f"note: {note}")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    main()
