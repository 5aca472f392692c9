import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "switching"
SCRIPT = ROOT / "scripts" / "switching.py"
LIMITS = ["--release-v", "0.45", "--iso-ma", "0.1"]


def run(wave, *limits):
    return subprocess.run([sys.executable, str(SCRIPT), str(wave), *(limits or LIMITS)], capture_output=True, text=True)


def figures(wave):
    done = run(wave)
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines() if " = " in line)}


# KNOWN ANSWERS

def test_each_toggle_from_its_edge_and_from_ready():
    # toggle 1 is made by the slower released base, toggle 2 by the isolating pair's climb
    printed = figures(CASES / "slow_first.txt")
    assert printed["switch_ns_1"] == pytest.approx(50.5, abs=0.01)
    assert printed["from_ready_ns_1"] == pytest.approx(-9.0, abs=0.01)
    assert printed["switch_ns_2"] == pytest.approx(45.5, abs=0.01)
    assert printed["from_ready_ns_2"] == pytest.approx(3.0, abs=0.01)


def test_worst_over_toggles_in_both_orders():
    for case in ("slow_first.txt", "slow_last.txt"):
        printed = figures(CASES / case)
        assert printed["switch_ns"] == pytest.approx(50.5, abs=0.01), case
        assert printed["from_ready_ns"] == pytest.approx(3.0, abs=0.01), case


def test_other_order_per_toggle():
    printed = figures(CASES / "slow_last.txt")
    assert printed["switch_ns_1"] == pytest.approx(45.5, abs=0.01)
    assert printed["switch_ns_2"] == pytest.approx(50.5, abs=0.01)
    assert printed["from_ready_ns_2"] == pytest.approx(-9.0, abs=0.01)


def test_run_folder_is_read(tmp_path):
    shutil.copy(CASES / "slow_first.txt", tmp_path / "route_wave.txt")
    assert figures(tmp_path)["switch_ns"] == pytest.approx(50.5, abs=0.01)


# BAD INPUT

def test_missing_file_fails(tmp_path):
    assert run(tmp_path / "route_wave.txt").returncode != 0
    assert run(tmp_path).returncode != 0


def test_garbled_value_fails(tmp_path):
    lines = (CASES / "slow_first.txt").read_text().splitlines()
    lines[12] = lines[12].replace("e-04", "e-0x", 1)
    (tmp_path / "route_wave.txt").write_text("\n".join(lines))
    assert run(tmp_path).returncode != 0


def test_short_row_fails(tmp_path):
    lines = (CASES / "slow_first.txt").read_text().splitlines()
    lines[12] = " ".join(lines[12].split()[:-1])
    (tmp_path / "route_wave.txt").write_text("\n".join(lines))
    assert run(tmp_path).returncode != 0


def test_other_columns_fail(tmp_path):
    text = (CASES / "slow_first.txt").read_text().replace("vb3 vb4", "vb4 vb3", 1)
    (tmp_path / "route_wave.txt").write_text(text)
    assert run(tmp_path).returncode != 0


def test_path_not_made_by_the_end_fails(tmp_path):
    # cut the run 4 ns after the second release, after ready but before Q1 and the isolating pair settle
    lines = (CASES / "slow_first.txt").read_text().splitlines()
    kept = [line for line in lines[1:] if float(line.split()[0]) <= 344e-9]
    (tmp_path / "route_wave.txt").write_text("\n".join(lines[:1] + kept))
    done = run(tmp_path)
    assert done.returncode != 0
    assert "not within 0.1 dB" in done.stderr


def test_limits_must_be_positive():
    assert run(CASES / "slow_first.txt", "--release-v", "-0.45", "--iso-ma", "0.1").returncode != 0
