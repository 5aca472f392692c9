import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "handling"
SCRIPT = ROOT / "scripts" / "handling_read.py"
sys.path.insert(0, str(SCRIPT.parent))
sys.path.insert(0, str(CASES))

import handling_read  # noqa: E402
import make_cases  # noqa: E402


def run_script(folder, output):
    environment = dict(os.environ, HANDLING_OUT=str(output), SIGNOFF_CORNER="typical", SIGNOFF_TEMP="27")
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True, env=environment)


def printed(done):
    return dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)


def write_pair(folder, tx, rx):
    make_cases.write(folder / "handling_tx.txt", tx)
    if rx is not None:
        make_cases.write(folder / "handling_rx.txt", rx)


# KNOWN ANSWERS

def test_known_answer():
    figures, notes, _ = handling_read.sweep_figures(CASES / "known")
    assert figures["p1db_tx_dbm"] == pytest.approx(16.5, abs=0.02)
    assert figures["p1db_rx_dbm"] == pytest.approx(15.0, abs=0.02)
    assert figures["p1db_dbm"] == pytest.approx(15.0, abs=0.02)
    assert figures["iso_10dbm_tx_db"] == pytest.approx(25.0, abs=0.05)
    assert figures["iso_10dbm_rx_db"] == pytest.approx(22.0, abs=0.05)
    assert figures["iso_10dbm_db"] == pytest.approx(22.0, abs=0.05)
    assert figures["gain_low_tx_db"] == pytest.approx(-2.0, abs=0.05)
    assert figures["ib_iso_10dbm_tx_ma"] == pytest.approx(0.47, abs=1e-3)
    assert figures["ib_iso_10dbm_rx_ma"] == pytest.approx(0.52, abs=1e-3)
    assert notes == []


def test_worst_in_the_other_order(tmp_path):
    write_pair(
        tmp_path,
        make_cases.transient(make_cases.POWERS, make_cases.RX_COMPRESSION, 22.0, (0.50, 0.52), "tx"),
        make_cases.transient(make_cases.POWERS, make_cases.TX_COMPRESSION, 25.0, (0.47, 0.45), "rx"),
    )
    figures, _, _ = handling_read.sweep_figures(tmp_path)
    assert figures["p1db_tx_dbm"] == pytest.approx(15.0, abs=0.02)
    assert figures["p1db_rx_dbm"] == pytest.approx(16.5, abs=0.02)
    assert figures["p1db_dbm"] == pytest.approx(15.0, abs=0.02)
    assert figures["iso_10dbm_db"] == pytest.approx(22.0, abs=0.05)
    assert figures["ib_iso_10dbm_tx_ma"] == pytest.approx(0.52, abs=1e-3)
    assert figures["ib_iso_10dbm_rx_ma"] == pytest.approx(0.47, abs=1e-3)


def test_script_prints_figures_and_table(tmp_path):
    done = run_script(CASES / "known", tmp_path)
    assert done.returncode == 0, done.stderr
    figures = printed(done)
    assert float(figures["p1db_dbm"]) == pytest.approx(15.0, abs=0.02)
    assert float(figures["iso_10dbm_db"]) == pytest.approx(22.0, abs=0.05)
    table = (tmp_path / "handling_typical_27.csv").read_text().splitlines()
    assert table[0].startswith("state,p_in_dbm,p_out_dbm")
    assert len(table) == 1 + 2 * len(make_cases.POWERS)


def test_no_compression_is_a_stated_lower_bound(tmp_path):
    write_pair(
        tmp_path,
        make_cases.transient(make_cases.POWERS, make_cases.TX_COMPRESSION, 25.0, (0.45, 0.47), "tx"),
        make_cases.transient(make_cases.POWERS, {23: -0.5}, 22.0, (0.52, 0.50), "rx"),
    )
    done = run_script(tmp_path, tmp_path / "out")
    assert done.returncode == 0, done.stderr
    assert float(printed(done)["p1db_rx_dbm"]) == pytest.approx(23.0)
    assert "lower bound" in done.stdout


def test_long_drive(tmp_path):
    make_cases.write(tmp_path / "handling_tx.txt", make_cases.long_drive())
    assert handling_read.is_long(tmp_path)
    figures, series = handling_read.long_figures(tmp_path)
    assert figures["long_ns"] == pytest.approx(6.0, abs=0.01)
    assert figures["iso_early_db"] == pytest.approx(25.0, abs=0.1)
    assert figures["iso_late_db"] == pytest.approx(20.0, abs=0.1)
    assert figures["ib_iso_early_ma"] == pytest.approx(0.45, abs=2e-3)
    assert figures["ib_iso_late_ma"] == pytest.approx(0.40, abs=2e-3)
    assert len(series) == 6


# FAILURES

def test_missing_rx_run_fails(tmp_path):
    shutil.copy(CASES / "known" / "handling_tx.txt", tmp_path)
    done = run_script(tmp_path, tmp_path / "out")
    assert done.returncode != 0
    assert "handling_rx.txt" in done.stderr


def test_empty_folder_fails(tmp_path):
    done = run_script(tmp_path, tmp_path / "out")
    assert done.returncode != 0


def test_garbled_row_fails(tmp_path):
    for path in (CASES / "known").iterdir():
        shutil.copy(path, tmp_path)
    lines = (tmp_path / "handling_rx.txt").read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    (tmp_path / "handling_rx.txt").write_text("\n".join(lines))
    done = run_script(tmp_path, tmp_path / "out")
    assert done.returncode != 0
    assert done.stdout == ""


def test_cut_short_fails(tmp_path):
    for path in (CASES / "known").iterdir():
        shutil.copy(path, tmp_path)
    lines = (tmp_path / "handling_tx.txt").read_text().splitlines()
    (tmp_path / "handling_tx.txt").write_text("\n".join(lines[: len(lines) // 2]))
    done = run_script(tmp_path, tmp_path / "out")
    assert done.returncode != 0
    assert "23 dBm" in done.stderr


def test_states_with_different_steps_fail(tmp_path):
    write_pair(
        tmp_path,
        make_cases.transient(make_cases.POWERS, make_cases.TX_COMPRESSION, 25.0, (0.45, 0.47), "tx"),
        make_cases.transient([-10, 0, 10, 15, 16, 18, 23], make_cases.RX_COMPRESSION, 22.0, (0.52, 0.50), "rx"),
    )
    done = run_script(tmp_path, tmp_path / "out")
    assert done.returncode != 0


def test_wrong_source_level_fails(tmp_path):
    write_pair(
        tmp_path,
        make_cases.transient(make_cases.POWERS, make_cases.TX_COMPRESSION, 25.0, (0.45, 0.47), "tx", source_error_db=(14, 1.0)),
        make_cases.transient(make_cases.POWERS, make_cases.RX_COMPRESSION, 22.0, (0.52, 0.50), "rx"),
    )
    done = run_script(tmp_path, tmp_path / "out")
    assert done.returncode != 0
    assert "14 dBm step" in done.stderr


def test_sweep_without_ten_dbm_fails(tmp_path):
    powers = [-10, 0, 12, 14, 16, 18, 23]
    write_pair(
        tmp_path,
        make_cases.transient(powers, make_cases.TX_COMPRESSION, 25.0, (0.45, 0.47), "tx"),
        make_cases.transient(powers, make_cases.RX_COMPRESSION, 22.0, (0.52, 0.50), "rx"),
    )
    done = run_script(tmp_path, tmp_path / "out")
    assert done.returncode != 0
    assert "no 10 dBm step" in done.stderr


def test_short_long_drive_fails(tmp_path):
    make_cases.write(tmp_path / "handling_tx.txt", make_cases.long_drive(nanoseconds=2.0))
    done = run_script(tmp_path, tmp_path / "out")
    assert done.returncode != 0


def test_drift_before_the_drive_fails(tmp_path):
    write_pair(
        tmp_path,
        make_cases.transient(make_cases.POWERS, make_cases.TX_COMPRESSION, 25.0, (0.45, 0.47), "tx", start_drift_ma=0.02),
        make_cases.transient(make_cases.POWERS, make_cases.RX_COMPRESSION, 22.0, (0.52, 0.50), "rx"),
    )
    done = run_script(tmp_path, tmp_path / "out")
    assert done.returncode != 0
    assert "ib3 moved" in done.stderr


def test_small_drift_before_the_drive_passes(tmp_path):
    write_pair(
        tmp_path,
        make_cases.transient(make_cases.POWERS, make_cases.TX_COMPRESSION, 25.0, (0.45, 0.47), "tx", start_drift_ma=0.002),
        make_cases.transient(make_cases.POWERS, make_cases.RX_COMPRESSION, 22.0, (0.52, 0.50), "rx"),
    )
    figures, _, _ = handling_read.sweep_figures(tmp_path)
    assert figures["p1db_dbm"] == pytest.approx(15.0, abs=0.02)


def test_low_power_gain_is_the_highest_up_to_ten_dbm(tmp_path):
    low_first = {**make_cases.TX_COMPRESSION, -10: -0.1}
    write_pair(
        tmp_path,
        make_cases.transient(make_cases.POWERS, low_first, 25.0, (0.45, 0.47), "tx"),
        make_cases.transient(make_cases.POWERS, make_cases.RX_COMPRESSION, 22.0, (0.52, 0.50), "rx"),
    )
    figures, _, tables = handling_read.sweep_figures(tmp_path)
    assert figures["p1db_tx_dbm"] == pytest.approx(16.5, abs=0.02)
    assert figures["gain_low_tx_db"] == pytest.approx(-2.0, abs=0.02)
    assert tables["tx"][0]["compression_db"] == pytest.approx(-0.1, abs=0.02)
