import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).parents[1]
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402


def test_printed_takes_the_one_figure():
    assert bench.printed("settle_ns = 182.4\nother = 1\n", "settle_ns") == pytest.approx(182.4)


@pytest.mark.parametrize("log", ["", "settle_ns = 1\nsettle_ns = 2\n", "settle_ns_x = 1\n", "settle_ns = nan\n",
                                 "settle_ns = x\n"])
def test_printed_fails_unless_printed_once_as_a_number(log):
    with pytest.raises(bench.BenchError):
        bench.printed(log, "settle_ns")


def test_model_wave_keeps_columns_apart(tmp_path):
    (tmp_path / "wave.csv").write_text("time_ns,ib_rx_ma\n0.1,0.0\n0.2,0.4\n")
    wave = bench.read_model_wave(tmp_path / "wave.csv")
    assert list(wave["ib_rx_ma"]) == [0.0, 0.4]
    assert list(wave["time_ns"]) == [0.1, 0.2]


@pytest.mark.parametrize("text", ["time_ns,ib_rx_ma\n0.1,0.0\n0.2\n", "time_ns,ib_rx_ma\n0.1,nan\n", "time_ns,ib_rx_ma\n"])
def test_model_wave_rejects_a_garbled_file(tmp_path, text):
    (tmp_path / "wave.csv").write_text(text)
    with pytest.raises(bench.BenchError):
        bench.read_model_wave(tmp_path / "wave.csv")


def test_model_wave_rejects_a_missing_file(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_model_wave(tmp_path / "none.csv")


# RIPPLE READ

@pytest.mark.parametrize("ripple_mhz", [10.0, 100.0])
def test_ripple_reads_its_window_only(ripple_mhz):
    # 0.8 mA with 8 uA peak-to-peak in the window and a far larger step outside it
    time = np.arange(0, 2e-6, 0.05e-9)
    start, stop = bench.ripple_window(ripple_mhz)
    pair = np.full_like(time, 0.8)
    pair[time < start - 1e-9] = 0.4
    pair[time > stop + 1e-9] = 1.6
    inside = (time > start + 1e-9) & (time < start + 2e-9)
    pair[inside] += 0.004
    pair[(time > stop - 3e-9) & (time < stop - 2e-9)] -= 0.004
    assert bench.ripple_pct(time, pair, ripple_mhz) == pytest.approx(1.0, rel=0.01)


def test_ripple_window_stays_off_the_edges():
    for ripple_mhz in (10.0, 100.0):
        period = 1e-6 / ripple_mhz
        for edge in bench.ripple_window(ripple_mhz):
            phase = (edge - 100e-9) % (0.5 * period)
            assert min(phase, 0.5 * period - phase) >= 0.25 * period - 1e-15


def test_ripple_needs_samples_in_its_window():
    time = np.arange(0, 1e-6, 1e-9)
    with pytest.raises(bench.BenchError):
        bench.ripple_pct(time, np.ones_like(time), 10.0)


# ERRORS

def test_error_is_relative_to_the_transistors():
    assert bench.error_pct(2.0, 2.5) == pytest.approx(20.0)
    assert bench.error_pct(3.0, 2.5) == pytest.approx(20.0)
    with pytest.raises(bench.BenchError):
        bench.error_pct(1.0, 0.0)


@pytest.mark.parametrize("order", [(10.0, 100.0), (100.0, 10.0)])
def test_worst_error_in_both_orders(order):
    transistors = {10.0: 2.0, 100.0: 2.0}
    model = {order[0]: 2.1, order[1]: 1.6}
    assert bench.worst_error_pct(model, transistors) == pytest.approx(20.0)


def test_worst_error_needs_the_same_points():
    with pytest.raises(bench.BenchError):
        bench.worst_error_pct({10.0: 2.0}, {10.0: 2.0, 100.0: 2.0})
    with pytest.raises(bench.BenchError):
        bench.worst_error_pct({}, {})


# SHIPPED MODEL IN ICARUS

def model_run(tmp_path, corner, temp, *plusargs):
    image = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "model"), "-s", "ug_model_tb", f'-Pug_model_tb.CORNER="{corner}"',
                    f"-Pug_model_tb.TEMP_C={temp:.1f}", "-o", str(image),
                    *(str(ROOT / source) for source in bench.MODEL_SOURCES)], check=True)
    return subprocess.run(["vvp", "-n", str(image), *plusargs], cwd=tmp_path, capture_output=True, text=True)


@pytest.mark.parametrize("corner, vdd", [("typical", 3.3), ("slow", 3.0), ("fast", 3.6)])
def test_lost_rail_makes_both_paths(tmp_path, corner, vdd):
    done = model_run(tmp_path, corner, 27.0, f"+vddio={vdd}", "+ripple_v=0", "+stop_ns=1300", "+loss_ns=1000")
    assert done.returncode == 0, done.stdout + done.stderr
    assert "made_tx = 1" in done.stdout and "made_rx = 1" in done.stdout and "io_ok = 0" in done.stdout
    wave = bench.read_model_wave(tmp_path / "model_wave.csv")
    before = (wave["time_ns"] > 900) & (wave["time_ns"] < 1000)
    assert np.all(wave["ib_rx_ma"][before] > 0.3) and np.all(wave["io_ok"][before] == 1)


def test_rail_between_the_levels_holds_the_state_it_came_from(tmp_path):
    # 2.65 V sits inside the typical corner's hysteresis: a rail that settles there never starts the regulator
    done = model_run(tmp_path, "typical", 27.0, "+vddio=2.65", "+ripple_v=0", "+stop_ns=600")
    assert done.returncode == 0, done.stdout + done.stderr
    assert "made_rx = 1" in done.stdout and "io_ok = 0" in done.stdout


@pytest.mark.parametrize("vddio", ["nan", "1e400"])
def test_rail_that_is_not_finite_is_an_error(tmp_path, vddio):
    done = model_run(tmp_path, "typical", 27.0, f"+vddio={vddio}", "+ripple_v=0", "+stop_ns=200")
    assert done.returncode != 0 or "FATAL" in done.stdout.upper()
    assert "not a finite voltage" in done.stdout + done.stderr


def test_unknown_corner_is_an_error(tmp_path):
    done = model_run(tmp_path, "nominal", 27.0, "+vddio=3.3", "+stop_ns=200")
    assert done.returncode != 0 or "FATAL" in done.stdout.upper()
    assert "no corner" in done.stdout + done.stderr
