import sys
from pathlib import Path

import pytest
import skrf

sys.path.insert(0, str(Path(__file__).parents[1] / "scripts"))
import touchstone  # noqa: E402
from sparam_read import ReadError  # noqa: E402

CASES = Path(__file__).parent / "cases"
SLOW = {"name": "slow", "process": "ss", "vdd": 3.0, "temp": -40, "res": "wcs", "cap": "wcs", "hbt": "wcs", "params": {"vcore": 1.08}}


def test_one_file_per_state_with_ports_in_order(tmp_path):
    made = touchstone.write_corner(CASES / "worst_tx_il", SLOW, tmp_path, "abc1234")
    assert {state: name for state, (name, _) in made.items()} == {"tx": "ullgate_tx_slow_-40C.s3p", "rx": "ullgate_rx_slow_-40C.s3p"}
    assert made["tx"][1] == (110e9, 170e9, 61)

    tx = skrf.Network(str(tmp_path / "ullgate_tx_slow_-40C.s3p"))
    rx = skrf.Network(str(tmp_path / "ullgate_rx_slow_-40C.s3p"))
    # worst_tx_il: 2.6 dB ANT to TX in the TX state, 2.1 dB ANT to RX in the RX state, at 140 GHz
    assert tx.s_db[30, 1, 0] == pytest.approx(-2.6, abs=0.01)
    assert rx.s_db[30, 2, 0] == pytest.approx(-2.1, abs=0.01)
    assert tx.s_db[30, 2, 0] == pytest.approx(-30, abs=0.01)
    assert tx.z0[0, 0] == 50

    text = (tmp_path / "ullgate_tx_slow_-40C.s3p").read_text()
    assert "! Port[1] = ANT\n! Port[2] = TX\n! Port[3] = RX\n" in text
    assert "process ss, vdd 3 V, vcore 1.08 V, -40 C, res wcs, cap wcs, hbt wcs" in text


def test_readme_lists_every_file():
    rows = [("ullgate_tx_slow_-40C.s3p", "tx", SLOW), ("ullgate_rx_slow_-40C.s3p", "rx", SLOW)]
    runs = [("signoff sim x", Path("runs/slow"), "Not a sign-off. Schematic of ug_ireg; runs in y")]
    text = touchstone.readme(rows, runs, "abc1234", "2000-01-01 00:00", (110e9, 170e9, 121))
    assert "commit abc1234" in text
    assert "from 110 to 170 GHz at 121 points" in text
    assert "| ullgate_rx_slow_-40C.s3p | ANT to RX made, TX isolated" in text
    assert "in runs/slow (schematics: ug_ireg)" in text


def test_missing_state_fails(tmp_path):
    (tmp_path / "sparam_tx.txt").write_text((CASES / "worst_tx_il" / "sparam_tx.txt").read_text())
    with pytest.raises(ReadError):
        touchstone.write_corner(tmp_path, SLOW, tmp_path, "abc1234")
