import shutil
import subprocess
import sys
from pathlib import Path

import pytest
import skrf

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
SCRIPT = ROOT / "scripts" / "sparam_read.py"
sys.path.insert(0, str(SCRIPT.parent))

import sparam_read  # noqa: E402

MISMATCH_DB = 9.542


def read_case(name):
    folder = CASES / name
    return {state: sparam_read.read_wrdata(folder / file) for state, (file, _, _) in sparam_read.STATES.items()}


def run_script(folder, cwd):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], cwd=cwd, capture_output=True, text=True)


# KNOWN ANSWERS

def test_worst_in_tx_insertion_rx_isolation_at_upper_edge():
    result = sparam_read.figures(read_case("worst_tx_il"))
    assert result["il_140_db"] == pytest.approx(2.6, abs=0.01)
    assert result["iso_min_db"] == pytest.approx(19.5, abs=0.01)
    assert result["rl_min_db"] == pytest.approx(MISMATCH_DB, abs=0.01)
    assert result["orl_min_db"] == pytest.approx(9.0, abs=0.01)
    assert result["iso_txrx_min_db"] == pytest.approx(19.0, abs=0.01)


def test_worst_in_rx_insertion_tx_isolation_at_lower_edge():
    result = sparam_read.figures(read_case("worst_rx_il"))
    assert result["il_140_db"] == pytest.approx(2.6, abs=0.01)
    assert result["iso_min_db"] == pytest.approx(18.5, abs=0.01)
    assert result["rl_min_db"] == pytest.approx(MISMATCH_DB, abs=0.01)
    assert result["orl_min_db"] == pytest.approx(8.5, abs=0.01)
    assert result["iso_txrx_min_db"] == pytest.approx(18.2, abs=0.01)


def test_ports_follow_the_state():
    networks = read_case("worst_tx_il")
    assert sparam_read.loss_db(networks["tx"], 2)[30] == pytest.approx(2.6, abs=0.01)
    assert sparam_read.loss_db(networks["rx"], 3)[30] == pytest.approx(2.1, abs=0.01)
    assert sparam_read.loss_db(networks["tx"], 3)[30] == pytest.approx(30, abs=0.01)
    assert sparam_read.loss_db(networks["tx"], 2, 2)[30] == pytest.approx(16, abs=0.01)
    assert sparam_read.loss_db(networks["rx"], 3, 3)[30] == pytest.approx(14, abs=0.01)
    assert sparam_read.loss_db(networks["rx"], 2, 3)[30] == pytest.approx(35, abs=0.01)


def test_script_prints_figures_and_writes_touchstone(tmp_path):
    done = run_script(CASES / "worst_rx_il", tmp_path)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert set(printed) == {"il_140_db", "iso_min_db", "rl_min_db", "orl_min_db", "iso_txrx_min_db"}
    assert float(printed["il_140_db"]) == pytest.approx(2.6, abs=0.01)
    assert float(printed["iso_min_db"]) == pytest.approx(18.5, abs=0.01)
    assert float(printed["rl_min_db"]) == pytest.approx(MISMATCH_DB, abs=0.01)
    assert float(printed["orl_min_db"]) == pytest.approx(8.5, abs=0.01)
    assert float(printed["iso_txrx_min_db"]) == pytest.approx(18.2, abs=0.01)

    network = skrf.Network(str(tmp_path / "build" / "sparam" / "ullgate_run_rx.s3p"))
    assert network.nports == 3
    assert network.s_db[30, 2, 0] == pytest.approx(-2.6, abs=0.01)


# BAD INPUT

def test_missing_state_file_fails(tmp_path):
    shutil.copy(CASES / "worst_tx_il" / "sparam_tx.txt", tmp_path)
    assert run_script(tmp_path, tmp_path).returncode != 0
    with pytest.raises(sparam_read.ReadError):
        sparam_read.read_wrdata(tmp_path / "sparam_rx.txt")


def test_missing_folder_fails(tmp_path):
    assert run_script(tmp_path / "absent", tmp_path).returncode != 0


def test_garbled_value_fails(tmp_path):
    for file in ("sparam_tx.txt", "sparam_rx.txt"):
        shutil.copy(CASES / "worst_tx_il" / file, tmp_path)
    text = (tmp_path / "sparam_rx.txt").read_text().splitlines()
    text[5] = text[5].replace("e+11", "e+1x", 1)
    (tmp_path / "sparam_rx.txt").write_text("\n".join(text))
    assert run_script(tmp_path, tmp_path).returncode != 0


def test_short_row_fails(tmp_path):
    text = (CASES / "worst_tx_il" / "sparam_tx.txt").read_text().splitlines()
    text[7] = " ".join(text[7].split()[:-2])
    (tmp_path / "sparam_tx.txt").write_text("\n".join(text))
    with pytest.raises(sparam_read.ReadError):
        sparam_read.read_wrdata(tmp_path / "sparam_tx.txt")


def test_missing_vector_fails(tmp_path):
    text = (CASES / "worst_tx_il" / "sparam_tx.txt").read_text().replace("S_3_2 S_3_2", "S_2_3 S_2_3")
    (tmp_path / "sparam_tx.txt").write_text(text)
    with pytest.raises(sparam_read.ReadError):
        sparam_read.read_wrdata(tmp_path / "sparam_tx.txt")


def test_sweep_short_of_the_band_fails():
    with pytest.raises(sparam_read.ReadError):
        sparam_read.figures(read_case("narrow"))
