import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "model"))
import bench  # noqa: E402


def test_printed_takes_the_one_figure():
    assert bench.printed("settle_ns = 182.4\nother = 1\n", "settle_ns") == pytest.approx(182.4)


@pytest.mark.parametrize("log", ["", "settle_ns = 1\nsettle_ns = 2\n", "settle_ns_x = 1\n"])
def test_printed_fails_unless_printed_once(log):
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
