import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import line_q  # noqa: E402


# KNOWN ANSWERS

def test_air_line_of_unit_width_is_126_ohm():
    assert line_q.impedance_air(1.0, 1.0, 0) == pytest.approx(126.4, rel=0.005)


def test_fifty_ohm_on_alumina_needs_about_unit_width():
    assert line_q.impedance(0.95, 1.0, 0, 9.8) == pytest.approx(50.0, rel=0.015)


def test_wide_strip_loses_like_two_parallel_plates():
    # R = 2 Rs / 2 W over both plates, so alpha = Rs / (Z0 W)
    width, height, rho = 1000e-6, 1e-6, 3.3e-8
    z0 = line_q.impedance(width, height, 0, 4.1)
    expected = line_q.surface_resistance(rho, 140e9) / (z0 * width)
    assert line_q.attenuation(width, 140e9, height, 0, 4.1, rho, rho) == pytest.approx(expected, rel=0.03)


def test_ground_plane_loss_counts():
    width, height, rho = 20e-6, 10e-6, 3.3e-8
    both = line_q.attenuation(width, 140e9, height, 3e-6, 4.1, rho, rho)
    strip_only = line_q.attenuation(width, 140e9, height, 3e-6, 4.1, rho, 1e-30)
    assert 0.1 * both < both - strip_only < 0.6 * both


def test_four_times_the_resistivity_halves_q():
    _, nominal = line_q.quality(80)
    _, lossy = line_q.quality(80, strip_rho=4 * line_q.STRIP_RHO, ground_rho=4 * line_q.GROUND_RHO)
    assert lossy == pytest.approx(nominal / 2, rel=0.001)


def test_hot_metal_lowers_q_by_the_square_root_of_its_resistivity():
    _, cold = line_q.quality(80, temperature=27)
    _, hot = line_q.quality(80, temperature=125)
    assert hot == pytest.approx(cold / math.sqrt(1 + line_q.ALUMINIUM_TCR * 98), rel=0.001)


def test_width_inverts_impedance_and_narrow_lines_lose_more():
    wide, q_wide = line_q.quality(50)
    narrow, q_narrow = line_q.quality(100)
    assert line_q.impedance(wide) == pytest.approx(50, rel=1e-4)
    assert narrow < wide
    assert q_narrow < q_wide


# BAD INPUT

def test_impedance_out_of_reach_fails():
    with pytest.raises(ValueError):
        line_q.width_for(5000)


def test_command_fails_on_an_impedance_out_of_reach():
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "line_q.py"), "5000"], capture_output=True, text=True)
    assert done.returncode != 0


def test_command_fails_on_garbled_input():
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "line_q.py"), "fifty"], capture_output=True, text=True)
    assert done.returncode != 0
