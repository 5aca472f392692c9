"""Writes the wrdata files that tests/test_sparam_read.py reads."""

from pathlib import Path

import numpy as np

HERE = Path(__file__).parent
FREQUENCY = np.arange(110e9, 170.5e9, 1e9)
NAMES = [f"S_{row}_{column}" for row in (1, 2, 3) for column in (1, 2, 3)]


def pad(loss_db):
    """Transmission of a matched attenuator, with a linear phase."""
    return 10 ** (-np.asarray(loss_db) / 20) * np.exp(-2j * np.pi * FREQUENCY * 4e-12)


def reflection(return_loss_db):
    return -(10 ** (-np.asarray(return_loss_db) / 20)) + 0j


def dips(base, points):
    """A flat loss in dB with single-point dips at the given frequencies in GHz."""
    values = np.full(len(FREQUENCY), float(base))
    for gigahertz, value in points.items():
        values[np.argmin(np.abs(FREQUENCY - gigahertz * 1e9))] = value
    return values


def state(selected, off, insertion_at_140, isolation, return_loss):
    # insertion loss rises 0.05 dB per GHz, so a wrong point or band reads a different number
    s = np.zeros((len(FREQUENCY), 3, 3), complex)
    through = pad(insertion_at_140 + 0.05 * (FREQUENCY / 1e9 - 140))
    leak = pad(isolation)
    s[:, 0, 0] = reflection(return_loss)
    s[:, selected - 1, 0] = s[:, 0, selected - 1] = through
    s[:, off - 1, 0] = s[:, 0, off - 1] = leak
    s[:, selected - 1, selected - 1] = 0.1
    s[:, off - 1, off - 1] = 0.95
    s[:, 1, 2] = s[:, 2, 1] = 0.01
    return s


def write(name, s, frequency=FREQUENCY):
    columns = [frequency]
    for index, _ in enumerate(NAMES):
        row, column = divmod(index, 3)
        columns += [s[:, row, column].real, s[:, row, column].imag]
    header = " frequency " + " ".join(f"{name} {name}" for name in NAMES)
    np.savetxt(HERE / name, np.column_stack(columns), fmt="% .10e", header=header, comments="")


# a 100 ohm load on a 50 ohm port reflects a third, 9.54 dB of return loss
MISMATCH_DB = -20 * np.log10(1 / 3)

# TX state holds the worst insertion loss, RX the worst isolation (155 GHz) and return loss (150 GHz).
# The lowest values outside each band must be ignored.
write("worst_tx_il/sparam_tx.txt", state(2, 3, 2.6, dips(30, {125: 21.0, 124: 12.0}), dips(15, {130: 11.0, 129: 4.0})))
write("worst_tx_il/sparam_rx.txt", state(3, 2, 2.1, dips(28, {155: 19.5, 156: 10.0}), dips(14, {150: MISMATCH_DB, 151: 3.0})))

# the other order: RX holds the worst insertion loss, TX the worst isolation (125 GHz) and return loss (130 GHz)
write("worst_rx_il/sparam_tx.txt", state(2, 3, 2.1, dips(28, {125: 18.5, 124: 10.0}), dips(14, {130: MISMATCH_DB, 129: 3.0})))
write("worst_rx_il/sparam_rx.txt", state(3, 2, 2.6, dips(30, {155: 20.5, 156: 12.0}), dips(15, {150: 11.0, 151: 4.0})))

# a sweep that stops at 150 GHz cannot cover the isolation band
narrow = FREQUENCY <= 150e9
write("narrow/sparam_tx.txt", state(2, 3, 2.0, dips(30, {}), dips(15, {}))[narrow], FREQUENCY[narrow])
write("narrow/sparam_rx.txt", state(3, 2, 2.0, dips(30, {}), dips(15, {}))[narrow], FREQUENCY[narrow])
