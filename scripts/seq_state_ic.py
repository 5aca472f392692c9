"""Initial conditions that start the routed sequencer's SPICE netlist settled in the TX state."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from routed_spice import KIT_CELLS, NetlistError, read_cells  # noqa: E402

KIT_VERILOG = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
POWER = {"VDD", "VSS"}

# The slave latch of sg13g2_dfrbpq_1 holds its state on net5 while the clock is low, and Q follows it.
STORAGE = {"sg13g2_dfrbpq_1": "net5"}
SEQUENTIAL = re.compile(r"^sg13g2_(s?df|dl|sdl)")
PORTS = ["clk", "en", "io_ok", "iso_rx", "iso_tx", "pd", "ready", "rst_n", "tr",
         "gap_sel_1", "gap_sel_0", "wake_sel_1", "wake_sel_0"]
OUTPUTS = {"en", "iso_rx", "iso_tx", "ready"}
SETTLED_TX = {"en": 1, "iso_rx": 1, "iso_tx": 0, "ready": 1}
EXTRA_CYCLES = 5
LIMIT_CYCLES = 1000


# ROUTED SUBCIRCUIT

def read_subcircuit(path, name):
    """Ports and instances (label, nets, cell) of one subcircuit of the routed SPICE netlist."""
    ports, instances, inside = None, [], False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == name:
            ports, inside = words[2:], True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside:
            if not keyword.startswith("x") or len(words) < 3:
                raise NetlistError(f"unreadable line in {name}: '{line[:80]}'")
            instances.append((words[0], words[1:-1], words[-1]))
    if ports is None:
        raise NetlistError(f"{path} holds no subcircuit {name}")
    if inside:
        raise NetlistError(f"subcircuit {name} of {path} is not closed")
    if not instances:
        raise NetlistError(f"subcircuit {name} holds no instance")
    return ports, instances


def verilog(ports, instances, cells, supply, ground):
    """The same netlist as a Verilog module of the kit's cell models, without supply pins."""
    signals = [port for port in ports if port not in (supply, ground)]
    if signals != PORTS:
        raise NetlistError(f"ports {' '.join(signals)} are not the sequencer's {' '.join(PORTS)}")
    nets, lines = set(), []
    for label, terminals, cell in instances:
        if cell not in cells:
            raise NetlistError(f"{label} is a {cell}, which the kit library does not hold")
        pins = cells[cell]["pins"]
        if len(pins) != len(terminals):
            raise NetlistError(f"{label} ({cell}) has {len(terminals)} nodes for {len(pins)} pins")
        if SEQUENTIAL.match(cell) and cell not in STORAGE:
            raise NetlistError(f"{label} is a {cell}, whose storage node is not known")
        connections = []
        for pin, net in zip(pins, terminals):
            if pin.upper() in POWER:
                if net != (supply if pin.upper() == "VDD" else ground):
                    raise NetlistError(f"{label} has {pin} on {net}")
                continue
            if net in (supply, ground):
                raise NetlistError(f"{label} ties {pin} to a rail, which the cell models cannot take")
            nets.add(net)
            connections.append(f".{pin}({net})")
        lines.append(f"  {cell} {label} ({', '.join(connections)});")
    wires = sorted(nets - set(signals))
    head = [f"module ug_seq_gates ({', '.join(signals)});",
            "  input " + ", ".join(port for port in signals if port not in OUTPUTS) + ";",
            "  output " + ", ".join(port for port in signals if port in OUTPUTS) + ";"]
    head += [f"  wire {net};" for net in wires]
    return "\n".join(head + lines + ["endmodule", ""])


def testbench(flops):
    """Wakes the gates into TX at 100 MHz with the rail good and the shortest wait and gap, then prints every register."""
    lines = ["`timescale 1ns / 1ps", "module tb;",
             "  reg clk = 0, rst_n = 0, pd = 0, io_ok = 1, tr = 1;",
             "  wire en, iso_rx, iso_tx, ready;",
             "  integer cycles;",
             "  ug_seq_gates dut (.clk(clk), .en(en), .io_ok(io_ok), .iso_rx(iso_rx), .iso_tx(iso_tx), .pd(pd), .ready(ready),",
             "    .rst_n(rst_n), .tr(tr), .gap_sel_1(1'b0), .gap_sel_0(1'b0), .wake_sel_1(1'b0), .wake_sel_0(1'b0));",
             "  always #5 clk = ~clk;",
             "  initial begin",
             "    #22 rst_n = 1;",
             f"    for (cycles = 0; cycles < {LIMIT_CYCLES} && ready !== 1'b1; cycles = cycles + 1) @(posedge clk);",
             f"    repeat ({EXTRA_CYCLES}) @(posedge clk);",
             "    @(negedge clk); #2;",
             '    $display("outputs en=%b iso_rx=%b iso_tx=%b ready=%b", en, iso_rx, iso_tx, ready);']
    lines += [f'    $display("flop {label} %b", dut.{label}.Q);' for label in flops]
    lines += ['    $display("done");', "    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


def simulate(netlist_text, flops, models):
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch)
        (folder / "gates.v").write_text(netlist_text)
        (folder / "tb.v").write_text(testbench(flops))
        sources = [str(Path(models) / "sg13g2_udp.v"), str(Path(models) / "sg13g2_stdcell.v")]
        for source in sources:
            if not Path(source).is_file():
                raise NetlistError(f"kit cell model {source} is missing")
        build = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "tb.vvp"), "-s", "tb", *sources,
                                str(folder / "gates.v"), str(folder / "tb.v")], capture_output=True, text=True)
        if build.returncode != 0:
            raise NetlistError(f"iverilog failed: {build.stderr[-2000:]}")
        run = subprocess.run(["vvp", "-n", str(folder / "tb.vvp")], capture_output=True, text=True)
        if run.returncode != 0:
            raise NetlistError(f"vvp failed: {run.stderr[-2000:]}")
        return run.stdout


def read_state(log, flops):
    lines = log.splitlines()
    if "done" not in lines:
        raise NetlistError("the gate-level run did not finish")
    outputs = [line for line in lines if line.startswith("outputs ")]
    if len(outputs) != 1:
        raise NetlistError("the gate-level run printed no single outputs line")
    seen = dict(word.split("=") for word in outputs[0].split()[1:])
    wanted = {name: str(value) for name, value in SETTLED_TX.items()}
    if seen != wanted:
        raise NetlistError(f"the gates did not settle in TX: {outputs[0]}")
    state = {}
    for line in lines:
        match = re.fullmatch(r"flop (\S+) (\S+)", line)
        if match:
            label, value = match.groups()
            if value not in ("0", "1"):
                raise NetlistError(f"register {label} is {value} in the settled TX state")
            state[label] = int(value)
    missing = [label for label in flops if label not in state]
    if missing:
        raise NetlistError(f"no value for {', '.join(missing)}")
    return state


def initial_conditions(state, instances, instance, level, source):
    cells = {label: cell for label, _, cell in instances}
    lines = [f"* Generated by scripts/seq_state_ic.py from {source}, not edited by hand",
             "* The routed sequencer settled in TX with tr = 1, io_ok = 1 and the shortest wait and gap, as a",
             "* gate-level run of the same netlist on the kit's cell models left it, clock low"]
    for label in sorted(state):
        value = level if state[label] else "0"
        lines.append(f".ic v({instance}.{label}.{STORAGE[cells[label]]})={value}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="routed SPICE netlist of the sequencer")
    parser.add_argument("output", help="file of .ic lines to write")
    parser.add_argument("--name", default="ug_seq_routed")
    parser.add_argument("--instance", default="xseq", help="the sequencer's instance in the bench")
    parser.add_argument("--level", default="{vcore}", help="node voltage of a stored one")
    parser.add_argument("--cells", default=os.path.expandvars(KIT_CELLS))
    parser.add_argument("--models", default=os.path.expandvars(KIT_VERILOG))
    parser.add_argument("--supply", default="vdd_seq")
    parser.add_argument("--ground", default="vss")
    parser.add_argument("--source", default="spice/ug_seq_routed.spice", help="named in the first line")
    args = parser.parse_args(argv)
    try:
        ports, instances = read_subcircuit(args.netlist, args.name)
        cells = read_cells(args.cells)
        text = verilog(ports, instances, cells, args.supply, args.ground)
        flops = [label for label, _, cell in instances if cell in STORAGE]
        if not flops:
            raise NetlistError("the netlist holds no register")
        state = read_state(simulate(text, flops, args.models), flops)
        result = initial_conditions(state, instances, args.instance, args.level, args.source)
    except (NetlistError, OSError) as error:
        print(f"seq_state_ic: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
