"""Writes the transients that tests/test_handling_read.py reads, in the handling bench's wrdata format."""

from pathlib import Path

import numpy as np

HERE = Path(__file__).parent
FREQUENCY = 140e9
QUIET_CYCLES = 4
HOLD_CYCLES = 12
STEP = 0.25e-12
POWERS = [-10, 0, 10, 14, 16, 18, 23]
NAMES = ["time", "v(pdbm)", "v(src)", "v(tx)", "v(rx)", "ib1", "ib2", "ib3", "ib4", "v(xtop.vbase)"]


def staircase(time, powers, quiet=QUIET_CYCLES, hold=HOLD_CYCLES):
    """pdbm as the bench drives it: -200 while quiet, then each power for hold cycles, with one-cycle changes."""
    period = 1 / FREQUENCY
    corners_t, corners_p = [0.0, (quiet - 0.5) * period], [-200.0, -200.0]
    for index, power in enumerate(powers):
        corners_t += [(quiet + index * hold + 0.5) * period, (quiet + (index + 1) * hold - 0.5) * period]
        corners_p += [power, power]
    corners_t[-1] += 0.5 * period
    return np.interp(time, corners_t, corners_p)


def grid(cycles):
    """Time points 0.25 ps apart with a deterministic jitter, so the reader cannot rely on a uniform grid."""
    count = int(round(cycles / FREQUENCY / STEP))
    time = np.arange(count + 1) * STEP
    time[1:-1] += 0.3 * STEP * np.sin(np.arange(1, count) * 1.7)
    return time


def transient(powers, compression, isolation, pair_ma, made, gain_db=-2.0, source_error_db=None, start_drift_ma=0.0):
    """A run in one state.

    compression maps a power in dBm to the gain change in dB against the lowest power (0 where absent),
    isolation is in dB at every power, pair_ma the two isolating base currents in mA. The made port
    carries a 10% second harmonic and a DC offset, the off port a phase shift, so only the fundamental
    read over whole cycles gives the answer. start_drift_ma moves the isolating pair's current
    linearly over the quiet start, as a transient that leaves its operating point would.
    """
    time = grid(QUIET_CYCLES + len(powers) * HOLD_CYCLES)
    pdbm = staircase(time, powers)
    phase = 2 * np.pi * FREQUENCY * time
    source_dbm = pdbm.copy()
    if source_error_db:
        step, error = source_error_db
        source_dbm = np.where(np.abs(pdbm - step) < 1e-9, pdbm + error, pdbm)
    source_peak = np.sqrt(0.4 * 10 ** (source_dbm / 10))
    gain = gain_db + np.array([compression.get(round(float(p), 3), 0.0) for p in pdbm])
    # 50 ohm loads: P = V^2 / 100, and available power is source_peak^2 / 400
    out_peak = source_peak / 2 * 10 ** (gain / 20)
    off_peak = source_peak / 2 * 10 ** (-isolation / 20)
    made_wave = out_peak * (np.sin(phase - 1.1) + 0.1 * np.sin(2 * phase)) + 2e-3
    off_wave = off_peak * np.sin(phase + 0.7)
    columns = {name: np.zeros_like(time) for name in NAMES}
    columns["time"] = time
    columns["v(pdbm)"] = pdbm
    columns["v(src)"] = source_peak * np.sin(phase)
    columns["v(tx)"], columns["v(rx)"] = (made_wave, off_wave) if made == "tx" else (off_wave, made_wave)
    isolating = ("ib3", "ib4") if made == "tx" else ("ib1", "ib2")
    driven = pdbm > -100
    for name, value in zip(isolating, pair_ma):
        columns[name] = value * 1e-3 + 0.05e-3 * np.sin(phase) * driven
    if start_drift_ma:
        quiet_end = QUIET_CYCLES / FREQUENCY
        columns[isolating[0]] += start_drift_ma * 1e-3 * np.clip(time / quiet_end, 0, 1)
    columns["v(xtop.vbase)"] = np.full_like(time, 1.289)
    return columns


def write(path, columns):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    table = np.column_stack([columns[name] for name in NAMES])
    header = " " + " ".join(f"{name:<17}" for name in NAMES)
    np.savetxt(path, table, fmt="% .7e", header=header, comments="")


def long_drive(nanoseconds=6.0, step=0.25e-12):
    """TX alone at +10 dBm: isolation falls linearly from 25 to 20 dB and the higher pair current from 0.45 to 0.40 mA."""
    period = 1 / FREQUENCY
    cycles = QUIET_CYCLES + int(round(nanoseconds * 1e-9 / period))
    time = np.arange(int(round(cycles * period / step)) + 1) * step
    start = QUIET_CYCLES * period
    pdbm = np.interp(time, [0, start - 0.5 * period, start + 0.5 * period, time[-1]], [-200, -200, 10, 10])
    share = np.clip((time - start) / (time[-1] - start), 0, 1)
    phase = 2 * np.pi * FREQUENCY * time
    source_peak = np.sqrt(0.4 * 10 ** (pdbm / 10))
    isolation = 25 - 5 * share
    columns = {name: np.zeros_like(time) for name in NAMES}
    columns["time"] = time
    columns["v(pdbm)"] = pdbm
    columns["v(src)"] = source_peak * np.sin(phase)
    columns["v(tx)"] = source_peak / 2 * 10 ** (-2.5 / 20) * np.sin(phase - 1.1)
    columns["v(rx)"] = source_peak / 2 * 10 ** (-isolation / 20) * np.sin(phase + 0.7)
    columns["ib3"] = (0.45 - 0.05 * share) * 1e-3
    columns["ib4"] = (0.43 - 0.05 * share) * 1e-3
    columns["v(xtop.vbase)"] = 1.289 - 0.01 * share
    return columns


# KNOWN ANSWER
# TX: -0.75 dB at 16 dBm and -1.75 dB at 18 dBm, so P1dB is 16.5 dBm; 25 dB of isolation at 10 dBm;
# isolating pair 0.45 and 0.47 mA. RX: -0.5 dB at 14 dBm and -1.5 dB at 16 dBm, so 15.0 dBm; 22 dB;
# 0.52 and 0.50 mA. The worst are 15.0 dBm and 22 dB.
TX_COMPRESSION = {14: -0.25, 16: -0.75, 18: -1.75, 23: -4.0}
RX_COMPRESSION = {14: -0.5, 16: -1.5, 18: -2.5, 23: -5.0}

if __name__ == "__main__":
    write(HERE / "known/handling_tx.txt", transient(POWERS, TX_COMPRESSION, 25.0, (0.45, 0.47), "tx"))
    write(HERE / "known/handling_rx.txt", transient(POWERS, RX_COMPRESSION, 22.0, (0.52, 0.50), "rx"))
