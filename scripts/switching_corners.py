"""Runs the bias_loss and route benches at the three corners and tabulates the switching time."""

import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import switching  # noqa: E402

CORNERS = ["typical", "slow", "fast"]


def printed(log, name):
    found = re.findall(rf"(?m)^{name} = (\S+)$", Path(log).read_text())
    if len(found) != 1:
        raise switching.ReadError(f"{log} holds {len(found)} lines '{name} = ...'")
    return float(found[0])


def main():
    arguments = [word for word in sys.argv[1:] if word != "--tabulate"]
    out = Path(arguments[0] if arguments else "build/switching")
    out.mkdir(parents=True, exist_ok=True)
    if "--tabulate" not in sys.argv:
        simulate(out)
    tabulate(out)


def simulate(out):
    """bias_loss and route at each corner, side by side."""
    runs = {corner: subprocess.Popen(["signoff", "sim", "signoff/ullgate.toml", "bias_loss", "route", "--corner", corner,
                                      "-j", "2", "--out", str(out / corner)],
                                     stdout=open(out / f"{corner}.log", "w"), stderr=subprocess.STDOUT)
            for corner in CORNERS}
    failed = [corner for corner, run in runs.items() if run.wait()]
    if failed:
        sys.exit(f"switching_corners: signoff sim failed at {', '.join(failed)}, see {out}")


def tabulate(out):
    lines = ["| corner | release base voltage at 0.1 dB (V) | isolating current at 0.1 dB (mA) | from tr, worst (ns) | from ready, worst (ns) |",
             "|---|---|---|---|---|"]
    for corner in CORNERS:
        bias = out / corner / "spec" / "bias_loss" / corner / "post.log"
        release_v, iso_ma = printed(bias, "release_base_v"), printed(bias, "iso_ma")
        wave = switching.read_wave(out / corner / "spec" / "route" / corner)
        found = switching.toggles(*wave, release_v, iso_ma * 1e-3)
        from_tr, from_ready = (1e9 * seconds for seconds in switching.worst(found))
        for number, (branch, edge, rise, made) in enumerate(found, 1):
            print(f"{corner} toggle {number} to {branch}: {(made - edge) * 1e9:.2f} ns from tr, {(made - rise) * 1e9:.2f} ns from ready")
        lines.append(f"| {corner} | {release_v:.3f} | {iso_ma:.3f} | {from_tr:.2f} | {from_ready:.2f} |")
    (out / "table.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except switching.ReadError as error:
        sys.exit(f"switching_corners: {error}")
