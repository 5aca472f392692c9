"""Reads the S-parameter runs of the sparam bench and prints the RF figures."""

import contextlib
import io
import os
import sys
from pathlib import Path

import numpy as np

# skrf prints a note on stdout when matplotlib is absent, which would land among the figures
with contextlib.redirect_stdout(io.StringIO()):
    import skrf

PORTS = 3
IL_FREQUENCY = 140e9
ISOLATION_BAND = (125e9, 155e9)
RETURN_LOSS_BAND = (130e9, 150e9)
GRID_TOLERANCE = 1e6

# state: (file written by the deck, selected port, off port), ports counted from 1
STATES = {
    "tx": ("sparam_tx.txt", 2, 3),
    "rx": ("sparam_rx.txt", 3, 2),
}


class ReadError(Exception):
    pass


def read_wrdata(path):
    """A 3-port network from an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise ReadError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ReadError(f"{path}: no data")

    names = lines[0].split()
    if names[0] != "frequency" or len(names) != 1 + 2 * PORTS * PORTS:
        raise ReadError(f"{path}: header {names[:4]}... is not frequency and nine complex S vectors")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise ReadError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != len(names):
        raise ReadError(f"{path}: rows do not match the header's {len(names)} columns")
    if not np.all(np.isfinite(table)):
        raise ReadError(f"{path}: holds a value that is not finite")

    frequency = table[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise ReadError(f"{path}: frequency does not rise")
    s = np.zeros((len(frequency), PORTS, PORTS), complex)
    for row in range(PORTS):
        for column in range(PORTS):
            name = f"S_{row + 1}_{column + 1}"
            where = [index for index, word in enumerate(names) if word == name]
            if len(where) != 2 or where[1] != where[0] + 1:
                raise ReadError(f"{path}: {name} is missing or not a real and imaginary pair")
            s[:, row, column] = table[:, where[0]] + 1j * table[:, where[1]]
    return skrf.Network(frequency=frequency, s=s, z0=50, f_unit="Hz", name=path.stem)


def loss_db(network, to_port, from_port=1):
    return -20 * np.log10(np.abs(network.s[:, to_port - 1, from_port - 1]))


def band(network, low, high):
    frequency = network.f
    if frequency[0] > low + GRID_TOLERANCE or frequency[-1] < high - GRID_TOLERANCE:
        raise ReadError(f"{network.name}: sweep {frequency[0]:.4g} to {frequency[-1]:.4g} Hz misses {low:.4g} to {high:.4g} Hz")
    return (frequency >= low - GRID_TOLERANCE) & (frequency <= high + GRID_TOLERANCE)


def at(network, frequency):
    index = np.argmin(np.abs(network.f - frequency))
    if abs(network.f[index] - frequency) > GRID_TOLERANCE:
        raise ReadError(f"{network.name}: no point at {frequency:.4g} Hz")
    return index


def figures(networks):
    """Insertion loss at 140 GHz, isolation and return losses, each the worst over the states."""
    insertion, isolation, return_loss, output_return_loss, tx_rx_isolation = [], [], [], [], []
    for state, (_, selected, off) in STATES.items():
        network = networks[state]
        isolation_band = band(network, *ISOLATION_BAND)
        return_loss_band = band(network, *RETURN_LOSS_BAND)
        insertion.append(loss_db(network, selected)[at(network, IL_FREQUENCY)])
        isolation.append(loss_db(network, off)[isolation_band].min())
        return_loss.append(loss_db(network, 1)[return_loss_band].min())
        output_return_loss.append(loss_db(network, selected, selected)[return_loss_band].min())
        tx_rx_isolation.append(loss_db(network, 3, 2)[isolation_band].min())
    return {
        "il_140_db": max(insertion),
        "iso_min_db": min(isolation),
        "rl_min_db": min(return_loss),
        "orl_min_db": min(output_return_loss),
        "iso_txrx_min_db": min(tx_rx_isolation),
    }


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or not folder.is_dir():
        sys.exit(f"sparam_read: no run folder ({folder})")
    try:
        networks = {state: read_wrdata(folder / file) for state, (file, _, _) in STATES.items()}
        result = figures(networks)
    except ReadError as error:
        sys.exit(f"sparam_read: {error}")

    # Touchstone copies for the model fit and for plots
    run = "_".join(filter(None, (os.environ.get("SIGNOFF_CORNER", "run"), os.environ.get("SIGNOFF_TEMP"))))
    output = Path("build/sparam")
    output.mkdir(parents=True, exist_ok=True)
    for state, network in networks.items():
        network.write_touchstone(str(output / f"ullgate_{run}_{state}"))

    for name, value in result.items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    main()
