#!/usr/bin/env python3
"""Write the Results tables of doc/crossings.md from the logs of `make crossings`.

Usage: crossings_tables.py CONFIG LOG_DIR CROSSING...

The limits and units come from the rows of CONFIG, the crossings configuration.
Each LOG_DIR/CROSSING.log is the output of one `signoff sim` of the crossings
configuration. The rows come from its 'row' lines, and the unjudged figures
beside them (headroom at the crossing's own conditions, the loop's unity-gain
frequency, the shifter's on level) from the benches' own lines. A crossing
whose log lacks any of them is an error.
"""
import re
import sys

from results_table import entries, limit

ROWS = [
    # row, digits printed
    ("insertion_loss", 3),
    ("isolation", 2),
    ("return_loss", 2),
    ("output_return_loss", 2),
    ("tx_rx_isolation", 2),
    ("ripple", 2),
    ("pass_headroom", 0),
    ("settle", 1),
    ("base_current", 4),
    ("damping_drop", 2),
    ("loop_phase_margin", 1),
    ("shifter_core_loss", None),
    ("insertion_loss_stretch", 3),
    ("pgate_release_margin", 1),
    ("pgate_missed_reset", 0),
    ("pgate_assert_margin", 1),
    ("pgate_assert_headroom", 1),
    ("pgate_discharge", 1),
    ("railgood_rise_margin", 0),
    ("railgood_hold", 0),
    ("raildip_peak", 4),
    ("raildip_settle", 1),
    ("raildip_ready", 1),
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


def tables(spec, log_dir, crossing):
    text = open(f"{log_dir}/{crossing}.log").read()
    found = {}
    for line in text.splitlines():
        m = ROW_LINE.match(line)
        if m:
            found[m.group(1)] = (m.group(2), float(m.group(3)), m.group(5))
    out = [f"### {crossing}", "", "| row | limit | figure |", "|---|---|---|"]
    ripple = bench_figures(text, "ripple", crossing)
    loop = bench_figures(text, "loop", crossing)
    ls = bench_figures(text, "ls_supply", crossing)
    for name, digits in ROWS:
        if name not in found:
            raise SystemExit(f"no row {name} in {crossing}.log")
        row = spec[name]
        verdict, value, temp = found[name]
        figure = f"{fmt(value, digits)} {row['unit']}"
        if temp and name != "pass_headroom":
            figure += f" at {temp.split('=')[1].rstrip(';')} C"
        if verdict == "missed":
            figure += ", missed"
        label = name
        if name == "pass_headroom":
            label = "pass_headroom, 3.0 V and -40 C"
        if name == "loop_phase_margin":
            figure += f" (UGF {float(loop['ugf_mhz']):.1f} MHz)"
        if row.get("stretch"):
            label += " (stretch, gates nothing)"
        out.append(f"| {label} | {limit(row)} | {figure} |")
        if name == "pass_headroom":
            own = float(ripple["pass_sat_mv"])
            out.append(f"| pass headroom at the crossing's own supply and temperature | - | {own:.0f} mV |")
        if name == "shifter_core_loss":
            out.append(f"| shifter outb with its input low, at vddio | - | {float(ls['ls_off_v']):.3f} V |")
    return "\n".join(out)


def main(argv):
    if len(argv) < 4:
        raise SystemExit(__doc__)
    spec = {row["name"]: row for row in entries(argv[1], "spec")}
    print("\n\n".join(tables(spec, argv[2], c) for c in argv[3:]))


if __name__ == "__main__":
    main(sys.argv)
