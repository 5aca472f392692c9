import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "state"
SCRIPT = ROOT / "scripts" / "seq_state_ic.py"
ENVIRONMENT = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))


def run(netlist, output):
    return subprocess.run([sys.executable, str(SCRIPT), str(netlist), str(output)],
                          capture_output=True, text=True, env=ENVIRONMENT)


def variant(tmp_path, old, new):
    text = (CASES / "small.spice").read_text()
    assert old in text
    netlist = tmp_path / "variant.spice"
    netlist.write_text(text.replace(old, new))
    return netlist


# KNOWN ANSWER

def test_small_netlist_gives_the_hand_written_state(tmp_path):
    output = tmp_path / "small.ic"
    done = run(CASES / "small.spice", output)
    assert done.returncode == 0, done.stderr
    assert output.read_text() == (CASES / "small.ic").read_text()


def test_a_register_loaded_the_other_way_round_changes_its_line(tmp_path):
    # iso_tx follows tr and iso_rx its complement, so the gates settle in RX, which is refused
    netlist = variant(tmp_path, "xrx iso_rx clk tr rst_n", "xrx iso_rx clk tr_b rst_n")
    netlist.write_text(netlist.read_text().replace("xtx iso_tx clk tr_b rst_n", "xtx iso_tx clk tr rst_n"))
    done = run(netlist, tmp_path / "out.ic")
    assert done.returncode != 0
    assert "did not settle in TX" in done.stderr


def test_ready_one_cycle_later_still_settles(tmp_path):
    netlist = variant(tmp_path, "xready ready clk en rst_n", "xlate late clk en rst_n vdd_seq vss sg13g2_dfrbpq_1\nxready ready clk late rst_n")
    output = tmp_path / "out.ic"
    done = run(netlist, output)
    assert done.returncode == 0, done.stderr
    assert ".ic v(xseq.xlate.net5)={vcore}" in output.read_text().splitlines()


def test_ready_cleared_by_io_ok_still_settles(tmp_path):
    # io_ok must be driven high in the gate-level run, or ready never rises
    netlist = variant(tmp_path, "xready ready clk en rst_n", "xready ready clk en io_ok")
    output = tmp_path / "out.ic"
    done = run(netlist, output)
    assert done.returncode == 0, done.stderr
    assert output.read_text() == (CASES / "small.ic").read_text()


# BAD INPUT

def test_missing_netlist_fails(tmp_path):
    done = run(tmp_path / "absent.spice", tmp_path / "out.ic")
    assert done.returncode != 0
    assert not (tmp_path / "out.ic").exists()


def test_garbled_line_fails(tmp_path):
    netlist = variant(tmp_path, "xhigh one vdd_seq vss sg13g2_tiehi", "high one vdd_seq")
    assert run(netlist, tmp_path / "out.ic").returncode != 0


def test_register_of_unknown_storage_fails(tmp_path):
    netlist = variant(tmp_path, "xready ready clk en rst_n vdd_seq vss sg13g2_dfrbpq_1",
                      "xready ready ready_b clk en rst_n vdd_seq vss sg13g2_dfrbp_1")
    done = run(netlist, tmp_path / "out.ic")
    assert done.returncode != 0
    assert "storage node" in done.stderr


def test_other_ports_fail(tmp_path):
    netlist = variant(tmp_path, "rst_n tr gap_sel_1", "rst_n trx gap_sel_1")
    assert run(netlist, tmp_path / "out.ic").returncode != 0


def test_ports_without_io_ok_fail(tmp_path):
    netlist = variant(tmp_path, "clk en io_ok iso_rx", "clk en iso_rx")
    done = run(netlist, tmp_path / "out.ic")
    assert done.returncode != 0
    assert "not the sequencer's" in done.stderr
