import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "bias_loss"
SCRIPT = ROOT / "scripts" / "bias_loss_read.py"
sys.path.insert(0, str(SCRIPT.parent))

import bias_loss_read  # noqa: E402
from sparam_read import ReadError  # noqa: E402


def run_script(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)


def copy_cases(folder):
    for path in CASES.iterdir():
        shutil.copy(path, folder)


def swap_columns(path, first, second):
    lines = path.read_text().splitlines()
    rows = [line.split() for line in lines]
    for words in rows:
        words[first], words[second] = words[second], words[first]
    rows[0] = lines[0].split()
    path.write_text("\n".join(" ".join(words) for words in rows))


# KNOWN ANSWERS

def test_crossings_of_the_higher_released_and_lower_isolating_device():
    result = bias_loss_read.figures(CASES)
    assert result["il_final_db"] == pytest.approx(2.0, abs=1e-3)
    assert result["release_base_v"] == pytest.approx(0.48, abs=1e-4)
    assert result["release_ma"] == pytest.approx(0.24, abs=1e-4)
    assert result["iso_ma"] == pytest.approx(0.0916667, abs=1e-4)


def test_devices_in_the_other_order(tmp_path):
    copy_cases(tmp_path)
    swap_columns(tmp_path / "release_bias.txt", 1, 2)
    swap_columns(tmp_path / "release_bias.txt", 5, 6)
    swap_columns(tmp_path / "iso_bias.txt", 3, 4)
    result = bias_loss_read.figures(tmp_path)
    assert result["release_base_v"] == pytest.approx(0.48, abs=1e-4)
    assert result["release_ma"] == pytest.approx(0.24, abs=1e-4)
    assert result["iso_ma"] == pytest.approx(0.0916667, abs=1e-4)


def test_script_prints_figures():
    done = run_script(CASES)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert set(printed) == {"il_final_db", "release_base_v", "release_ma", "iso_ma"}
    assert float(printed["release_ma"]) == pytest.approx(0.24, abs=1e-4)


# BAD INPUT

def test_missing_point_fails(tmp_path):
    copy_cases(tmp_path)
    (tmp_path / "iso_3.txt").unlink()
    assert run_script(tmp_path).returncode != 0


def test_missing_folder_fails(tmp_path):
    assert run_script(tmp_path / "absent").returncode != 0


def test_garbled_table_fails(tmp_path):
    copy_cases(tmp_path)
    text = (tmp_path / "release_bias.txt").read_text().replace("e-04", "e-0x", 1)
    (tmp_path / "release_bias.txt").write_text(text)
    assert run_script(tmp_path).returncode != 0


def test_sweep_short_of_the_step_fails(tmp_path):
    copy_cases(tmp_path)
    (tmp_path / "iso_4.txt").unlink()
    lines = (tmp_path / "iso_bias.txt").read_text().splitlines()
    (tmp_path / "iso_bias.txt").write_text("\n".join(lines[:-1]))
    with pytest.raises(ReadError):
        bias_loss_read.figures(tmp_path)
