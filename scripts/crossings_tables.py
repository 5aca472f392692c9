#!/usr/bin/env python3
"""Write the Results tables of doc/crossings.md from the logs of `make crossings`.

Usage: crossings_tables.py LOG_DIR CROSSING...

Each LOG_DIR/CROSSING.log is the output of one `signoff sim` of the crossings
configuration. The rows come from its 'row' lines, and the unjudged figures
beside them (headroom at the crossing's own conditions, the loop's unity-gain
frequency, the shifter's on level) from the benches' own lines. A crossing
whose log lacks any of them is an error.
"""
import re
import sys

ROWS = [
    # row, limit text, unit, digits
    ("insertion_loss", "at most 3.0", "dB", 3),
    ("isolation", "at least 18", "dB", 2),
    ("return_loss", "at least 8", "dB", 2),
    ("ripple", "at most 5", "%", 2),
    ("pass_headroom", "at least 100", "mV", 0),
    ("settle", "at most 500", "ns", 1),
    ("base_current", "at most 0.5", "mA", 4),
    ("damping_drop", "at most 30", "mV", 2),
    ("loop_phase_margin", "at least 50", "deg", 1),
    ("shifter_core_loss", "at most 0.1", "V", None),
    ("insertion_loss_stretch", "at most 2.5", "dB", 3),
]

ROW_LINE = re.compile(r"^row (\w+), (met|missed)[^:]*: (\S+) \S+ \([^)]*\) at (\S+)(?: (temp=\S+))?")


def bench_figures(text, bench, corner):
    """Figures of the bench line run at the crossing's own conditions."""
    m = re.search(rf"^{bench} {re.escape(corner)}: (.*)$", text, re.M)
    if not m:
        raise SystemExit(f"no {bench} line at {corner}")
    return dict(kv.split("=", 1) for kv in m.group(1).split(", "))


def fmt(value, digits):
    return f"{value:.1e}" if digits is None else f"{value:.{digits}f}"


def tables(log_dir, crossing):
    text = open(f"{log_dir}/{crossing}.log").read()
    found = {}
    for line in text.splitlines():
        m = ROW_LINE.match(line)
        if m:
            found[m.group(1)] = (m.group(2), float(m.group(3)), m.group(5))
    out = [f"### {crossing}", "", "| row | limit | figure | unit |", "|---|---|---|---|"]
    ripple = bench_figures(text, "ripple", crossing)
    loop = bench_figures(text, "loop", crossing)
    ls = bench_figures(text, "ls_supply", crossing)
    for name, limit, unit, digits in ROWS:
        if name not in found:
            raise SystemExit(f"no row {name} in {crossing}.log")
        verdict, value, temp = found[name]
        figure = fmt(value, digits)
        if temp and name != "pass_headroom":
            figure += f" at {temp.split('=')[1].rstrip(';')} C"
        if verdict == "missed":
            figure += ", missed"
        label = name
        if name == "pass_headroom":
            label = "pass_headroom, 3.0 V and -40 C"
        if name == "loop_phase_margin":
            figure += f" (UGF {float(loop['ugf_mhz']):.1f} MHz)"
        if name == "insertion_loss_stretch":
            label += " (gates nothing)"
        out.append(f"| {label} | {limit} | {figure} | {unit} |")
        if name == "pass_headroom":
            own = float(ripple["pass_sat_mv"])
            out.append(f"| pass headroom at the crossing's own supply and temperature | - | {own:.0f} | mV |")
        if name == "shifter_core_loss":
            out.append(f"| shifter output in the on state | - | {float(ls['ls_on_v']):.3f} | V |")
    return "\n".join(out)


def main(argv):
    if len(argv) < 3:
        raise SystemExit(__doc__)
    print("\n\n".join(tables(argv[1], c) for c in argv[2:]))


if __name__ == "__main__":
    main(sys.argv)
