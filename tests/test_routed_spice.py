import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "routed"
SCRIPT = ROOT / "scripts" / "routed_spice.py"


def run(netlist, output, cells=CASES / "cells.spice"):
    return subprocess.run([sys.executable, str(SCRIPT), str(netlist), str(output), "--cells", str(cells)],
                          capture_output=True, text=True)


def write_variant(tmp_path, old, new):
    text = (CASES / "small.v").read_text()
    assert old in text
    netlist = tmp_path / "variant.v"
    netlist.write_text(text.replace(old, new))
    return netlist


# KNOWN ANSWER

def test_small_netlist_gives_the_hand_written_subcircuit(tmp_path):
    output = tmp_path / "small.spice"
    done = run(CASES / "small.v", output)
    assert done.returncode == 0, done.stderr
    assert output.read_text() == (CASES / "small.spice").read_text()


def test_power_pins_follow_the_cell_and_fill_is_left_out(tmp_path):
    output = tmp_path / "small.spice"
    assert run(CASES / "small.v", output).returncode == 0
    lines = output.read_text().splitlines()
    flop = next(line for line in lines if line.endswith("sg13g2_dfrbpq_1"))
    assert flop.split()[1:7] == ["state_0", "_1_", "d_0", "clk", "vdd_seq", "vss"]
    inverter = next(line for line in lines if line.startswith("xoutput1"))
    assert inverter.split()[1:5] == ["vdd_seq", "vss", "q", "state_0"]
    assert not any("FILLER" in line for line in lines)
    assert lines[1].split()[2:] == ["clk", "q", "d_1", "d_0", "vdd_seq", "vss"]


# BAD INPUT

def test_missing_netlist_fails(tmp_path):
    done = run(tmp_path / "absent.v", tmp_path / "out.spice")
    assert done.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_garbled_instance_fails(tmp_path):
    netlist = write_variant(tmp_path, ".A(d[1]));\n sg13g2_dfrbpq_1", ".A(d[1]) .Y(;\n sg13g2_dfrbpq_1")
    done = run(netlist, tmp_path / "out.spice")
    assert done.returncode != 0
    assert "routed_spice:" in done.stderr
    assert not (tmp_path / "out.spice").exists()


def test_truncated_netlist_fails(tmp_path):
    netlist = write_variant(tmp_path, "endmodule", "")
    assert run(netlist, tmp_path / "out.spice").returncode != 0


@pytest.mark.parametrize("old, new", [
    ("sg13g2_inv_1 output1", "sg13g2_buf_1 output1"),
    (".A(\\state[0] ),", ".B(\\state[0] ),"),
    ("wire _1_;", "wire _1_;\n assign q = _1_;"),
    (".RESET_B(d[0])", ".RESET_B(d_0)"),
])
def test_unknown_cell_pin_assign_or_clashing_net_fails(tmp_path, old, new):
    netlist = write_variant(tmp_path, old, new)
    assert run(netlist, tmp_path / "out.spice").returncode != 0


def test_library_without_subcircuits_fails(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("* nothing here\n")
    assert run(CASES / "small.v", tmp_path / "out.spice", cells).returncode != 0
