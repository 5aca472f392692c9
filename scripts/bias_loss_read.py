"""Reads the bias_loss bench and prints the base bias at which the TX path loses 0.1 dB more at 140 GHz."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))

from sparam_read import IL_FREQUENCY, ReadError, at, loss_db, read_wrdata  # noqa: E402

STEP_DB = 0.1
SELECTED_PORT = 2
COLUMNS = ("point", "ib1", "ib2", "ib3", "ib4", "vb1", "vb2", "vb3", "vb4")


def read_bias(path):
    """(base currents, base voltages) of Q1 to Q4 at each point of a sweep, from a wrdata table."""
    path = Path(path)
    if not path.is_file():
        raise ReadError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3 or tuple(lines[0].split()) != COLUMNS:
        raise ReadError(f"{path}: not a table of {' '.join(COLUMNS)} with two points or more")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise ReadError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != len(COLUMNS) or not np.all(np.isfinite(table)):
        raise ReadError(f"{path}: rows do not hold {len(COLUMNS)} finite numbers")
    if not np.array_equal(table[:, 0], np.arange(len(table))):
        raise ReadError(f"{path}: points are not numbered from 0")
    return table[:, 1:5], table[:, 5:]


def sweep(folder, name):
    """(base currents, base voltages, loss rise over point 0 in dB, loss at point 0) of the sweep's points."""
    currents, voltages = read_bias(Path(folder) / f"{name}_bias.txt")
    loss = []
    for point in range(len(currents)):
        network = read_wrdata(Path(folder) / f"{name}_{point}.txt")
        loss.append(loss_db(network, SELECTED_PORT)[at(network, IL_FREQUENCY)])
    loss = np.array(loss)
    return currents, voltages, loss - loss[0], loss[0]


def crossing(current, rise, name):
    """Current at the first point where the loss rise reaches STEP_DB, between two points of the sweep."""
    if np.any(np.diff(current) <= 0):
        raise ReadError(f"{name}: the current does not move one way along the sweep")
    above = np.flatnonzero(rise >= STEP_DB)
    if len(above) == 0 or above[0] == 0:
        raise ReadError(f"{name}: the loss never rises by {STEP_DB} dB within the sweep")
    last, first = above[0] - 1, above[0]
    share = (STEP_DB - rise[last]) / (rise[first] - rise[last])
    return current[last] + share * (current[first] - current[last])


def figures(folder):
    # released pair Q1, Q2: the higher base voltage, and the larger current that the pull-downs remove
    currents, voltages, rise, final = sweep(folder, "release")
    release_v = crossing(voltages[:, :2].max(axis=1), rise, "release")
    release_a = crossing(np.abs(currents[:, :2]).max(axis=1), rise, "release")

    # isolating pair Q3, Q4: the smaller current, falling along the sweep
    currents, _, rise, _ = sweep(folder, "iso")
    iso_a = -crossing(-currents[:, 2:].min(axis=1), rise, "iso")
    return {"il_final_db": final, "release_base_v": release_v, "release_ma": release_a * 1e3, "iso_ma": iso_a * 1e3}


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or not folder.is_dir():
        sys.exit(f"bias_loss_read: no run folder ({folder})")
    try:
        result = figures(folder)
    except ReadError as error:
        sys.exit(f"bias_loss_read: {error}")
    for name, value in result.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
