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


def state(selected, off, insertion_at_140, isolation, return_loss, output_return_loss=20.0, tx_rx_isolation=40.0):
    # insertion loss rises 0.05 dB per GHz, so a wrong point or band reads a different number
    s = np.zeros((len(FREQUENCY), 3, 3), complex)
    through = pad(insertion_at_140 + 0.05 * (FREQUENCY / 1e9 - 140))
    leak = pad(isolation)
    s[:, 0, 0] = reflection(return_loss)
    s[:, selected - 1, 0] = s[:, 0, selected - 1] = through
    s[:, off - 1, 0] = s[:, 0, off - 1] = leak
    s[:, selected - 1, selected - 1] = reflection(output_return_loss)
    s[:, off - 1, off - 1] = 0.95
    s[:, 1, 2] = s[:, 2, 1] = pad(tx_rx_isolation)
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

# TX state holds the worst insertion loss and output return loss (130 GHz), RX the worst isolation
# (155 GHz), return loss (150 GHz) and TX-to-RX isolation (155 GHz). The lowest values outside each band
# must be ignored, and the off port's reflection of 0.95 (0.45 dB) must never be read as a return loss.
write("worst_tx_il/sparam_tx.txt", state(2, 3, 2.6, dips(30, {125: 21.0, 124: 12.0}), dips(15, {130: 11.0, 129: 4.0}),
                                         dips(16, {130: 9.0, 129: 3.0}), dips(35, {125: 24.0, 124: 6.0})))
write("worst_tx_il/sparam_rx.txt", state(3, 2, 2.1, dips(28, {155: 19.5, 156: 10.0}), dips(14, {150: MISMATCH_DB, 151: 3.0}),
                                         dips(14, {150: 11.0, 151: 2.0}), dips(35, {155: 19.0, 156: 5.0})))

# the other order: RX holds the worst insertion loss and output return loss (150 GHz), TX the worst
# isolation (125 GHz), return loss (130 GHz) and TX-to-RX isolation (125 GHz)
write("worst_rx_il/sparam_tx.txt", state(2, 3, 2.1, dips(28, {125: 18.5, 124: 10.0}), dips(14, {130: MISMATCH_DB, 129: 3.0}),
                                         dips(14, {130: 10.0, 129: 2.0}), dips(35, {125: 18.2, 124: 6.0})))
write("worst_rx_il/sparam_rx.txt", state(3, 2, 2.6, dips(30, {155: 20.5, 156: 12.0}), dips(15, {150: 11.0, 151: 4.0}),
                                         dips(16, {150: 8.5, 151: 3.0}), dips(35, {155: 22.0, 156: 5.0})))

# a sweep that stops at 150 GHz cannot cover the isolation band
narrow = FREQUENCY <= 150e9
write("narrow/sparam_tx.txt", state(2, 3, 2.0, dips(30, {}), dips(15, {}))[narrow], FREQUENCY[narrow])
write("narrow/sparam_rx.txt", state(3, 2, 2.0, dips(30, {}), dips(15, {}))[narrow], FREQUENCY[narrow])


# BIAS_LOSS SWEEPS
# Three points around 140 GHz per sweep point. TX passes ANT to port 2, whose loss rises along each sweep.
# The released pair's Q1 has the larger current and base voltage and the isolating pair's Q3 the smaller
# current, so a reader that takes the wrong device of a pair reads another crossing.
NEAR_140 = np.array([139e9, 140e9, 141e9])
BIAS_HEADER = " point ib1 ib2 ib3 ib4 vb1 vb2 vb3 vb4"


def tx_state(loss_db):
    s = np.zeros((len(NEAR_140), 3, 3), complex)
    through = 10 ** (-loss_db / 20) * np.exp(-2j * np.pi * NEAR_140 * 4e-12)
    s[:, 0, 0] = 0.05
    s[:, 1, 0] = s[:, 0, 1] = through
    s[:, 2, 0] = s[:, 0, 2] = 0.03
    s[:, 1, 1] = 0.1
    s[:, 2, 2] = 0.95
    return s


def bias_sweep(name, currents_ma, voltages, losses_db):
    table = np.column_stack([np.arange(len(losses_db)), np.array(currents_ma) * 1e-3, voltages])
    np.savetxt(HERE / "bias_loss" / f"{name}_bias.txt", table, fmt="% .10e", header=BIAS_HEADER, comments="")
    for point, loss in enumerate(losses_db):
        write(f"bias_loss/{name}_{point}.txt", tx_state(loss), NEAR_140)


(HERE / "bias_loss").mkdir(exist_ok=True)
# release: 0.1 dB at 0.48 V and 0.24 mA on Q1 (0.432 V and 0.216 mA if Q2 were read)
bias_sweep("release",
           [[0, 0, 0.4, 0.4], [-0.1, -0.09, 0.4, 0.4], [-0.2, -0.18, 0.4, 0.4], [-0.3, -0.27, 0.4, 0.4]],
           [[0, 0, 0.9, 0.9], [0.2, 0.18, 0.9, 0.9], [0.4, 0.36, 0.9, 0.9], [0.6, 0.54, 0.9, 0.9]],
           [2.0, 2.02, 2.06, 2.16])
# isolating: 0.1 dB at 0.0916667 mA on Q3 (0.1016667 mA if Q4 were read)
bias_sweep("iso",
           [[0, 0, 0.4, 0.41], [0, 0, 0.3, 0.31], [0, 0, 0.2, 0.21], [0, 0, 0.1, 0.11], [0, 0, 0.05, 0.06]],
           [[0, 0, 0.9, 0.9], [0, 0, 0.89, 0.89], [0, 0, 0.88, 0.88], [0, 0, 0.86, 0.86], [0, 0, 0.84, 0.84]],
           [2.0, 2.01, 2.04, 2.08, 2.2])


# ROUTE WAVEFORMS
# Piecewise-linear tr, ready, base currents and base voltages, sampled at their corners only, so a
# reader that interpolates linearly between samples finds the crossings exactly. tr starts high (TX).
# Each toggle: tr edge at edge + 0.5 ns, gap from edge + 20 ns with all four bases at 0.2 mA and
# 0.9 V, release at edge + 40 ns. A released base falls from 0.9 V to zero over its tail from
# 1 ns after the release, so it crosses 0.45 V half a tail later. Its current steps to -0.4 mA and
# returns to zero 2 ns later whatever the tail, so a reader of released currents finds other times.
# With dip, the isolating pair's current falls to zero 1 ns after the release and climbs over 20 ns
# to 0.4 mA, so it crosses 0.1 mA 6 ns after the release. ready rises at the given time.
ROUTE_HEADER = " time v(tr) v(ready) ib1 ib2 ib3 ib4 vb1 vb2 vb3 vb4"
VCORE = 1.2


def route_wave(name, toggles, end=400):
    start = {"tr": VCORE, "ready": 0, "ib1": 0, "ib2": 0, "ib3": 0.4, "ib4": 0.4, "vb1": 0, "vb2": 0, "vb3": 0.9, "vb4": 0.9}
    corners = {column: [(0, value)] for column, value in start.items()}
    corners["ready"] += [(49.95, 0), (50.05, VCORE)]
    level = VCORE
    for edge, branch, tails, dip, ready in toggles:
        level = VCORE - level
        corners["tr"] += [(edge, VCORE - level), (edge + 1, level)]
        corners["ready"] += [(edge + 20.95, VCORE), (edge + 21.05, 0), (ready - 0.05, 0), (ready + 0.05, VCORE)]
        released, isolating = ((1, 2), (3, 4)) if branch == "TX" else ((3, 4), (1, 2))
        release = edge + 40
        for device in isolating:
            corners[f"ib{device}"] += [(edge + 20, 0), (edge + 21, 0.2), (release, 0.2)]
            corners[f"ib{device}"] += [(release + 1, 0.0), (release + 21, 0.4)] if dip else [(release + 10, 0.4)]
            corners[f"vb{device}"] += [(edge + 20, 0), (edge + 21, 0.9)]
        for device, tail in zip(released, tails):
            corners[f"ib{device}"] += [(edge + 20, 0.4), (edge + 21, 0.2), (release, 0.2), (release + 1, -0.4), (release + 3, 0)]
            corners[f"vb{device}"] += [(release + 1, 0.9), (release + 1 + tail, 0)]
    times = sorted({at for points in corners.values() for at, _ in points} | {end})
    columns = [np.array(times) * 1e-9]
    for column, points in corners.items():
        at, value = zip(*points)
        columns.append(np.interp(times, at, value) * (1e-3 if column.startswith("ib") else 1))
    np.savetxt(HERE / "switching" / name, np.column_stack(columns), fmt="% .10e", header=ROUTE_HEADER, comments="")


(HERE / "switching").mkdir(exist_ok=True)
# slow_first: toggle 1 to RX is made when Q4 crosses 0.45 V at 141 + 20 / 2 = 151 ns, 50.5 ns after
# its edge and 9 ns before ready. Toggle 2 to TX is made at 346 ns by the isolating pair's climb
# (Q1 crosses at 345 ns), 45.5 ns after its edge and 3 ns after ready.
route_wave("slow_first.txt", [(100, "RX", (8, 20), False, 160), (300, "TX", (8, 4), True, 343)])
# slow_last: the same two toggles in the other order and with the other devices slow
route_wave("slow_last.txt", [(100, "RX", (4, 8), True, 143), (300, "TX", (20, 8), False, 360)])
