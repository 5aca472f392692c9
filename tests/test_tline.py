import math
import re
import subprocess
from pathlib import Path

CASES = Path(__file__).parent / "cases"


def test_ladder_loss_and_phase():
    log = subprocess.run(["ngspice", "-b", "tline.sp"], cwd=CASES, capture_output=True, text=True, check=True).stdout
    assert "rror" not in log, log
    found = re.findall(r"line z0=(\S+) deg=(\S+) loss_db=(\S+) phase_deg=(\S+)", log)
    assert len(found) == 4, log
    for z0, deg, loss, phase in found:
        # A line of Q = 20 loses theta / (2 Q) nepers
        expected = 20 * math.log10(math.e) * math.radians(float(deg)) / 40
        assert abs(float(loss) - expected) < 0.1 * expected, (z0, deg, loss, expected)
        assert abs(float(phase) - float(deg)) < 5, (z0, deg, phase)
