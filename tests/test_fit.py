import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

ROOT = Path(__file__).parents[1]
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402


def wake_wave(dead=40e-9, rise=0.05e-3 / 1e-9, amp=0.6, tau=60e-9, final=0.8e-3, enable=100e-9):
    time = np.arange(0, 1.5e-6, 0.2e-9)
    since = time - enable - dead
    ramp = rise * since
    tail = final * (1 - amp * np.exp(-since / tau))
    pair = np.where(since < 0, 0.0, np.clip(np.minimum(ramp, tail), 0, None))
    enable_wave = np.where(time < enable, 0.0, 1.2)
    return time, enable_wave, pair


# WAKE-UP

def test_wake_fit_recovers_its_phases():
    result = fit.fit_wake(*wake_wave())
    assert result.final_ma == pytest.approx(0.8, rel=1e-3)
    assert result.dead_ns == pytest.approx(40, rel=0.02)
    assert result.rise_ma_per_ns == pytest.approx(0.05, rel=0.02)
    assert result.tail_amp == pytest.approx(0.6, rel=0.02)
    assert result.tail_tau_ns == pytest.approx(60, rel=0.02)


def test_wake_fit_follows_the_enable_edge():
    early, late = fit.fit_wake(*wake_wave(enable=100e-9)), fit.fit_wake(*wake_wave(enable=300e-9))
    assert late.dead_ns == pytest.approx(early.dead_ns, abs=0.5)


def test_wake_fit_rejects_a_falling_current():
    time, enable, pair = wake_wave()
    with pytest.raises(fit.FitError):
        fit.fit_wake(time, enable, -pair)


def test_wake_fit_rejects_a_falling_enable():
    time, enable, pair = wake_wave()
    with pytest.raises(fit.FitError):
        fit.fit_wake(time, 1.2 - enable, pair)


def test_settle_time_is_the_exponential_answer():
    time = np.arange(0, 2e-6, 0.1e-9)
    signal = 1 - 0.5 * np.exp(-time / 50e-9)
    assert fit.settle_time(time, signal, 0.0) == pytest.approx(50e-9 * np.log(0.5 / 0.03), rel=0.002)


@pytest.mark.parametrize("order", ["large_first", "small_first"])
def test_settle_time_takes_the_last_excursion(order):
    time = np.arange(0, 2e-6, 0.1e-9)
    signal = np.ones_like(time)
    first, second = (0.2, 0.05) if order == "large_first" else (0.05, 0.2)
    signal[(time > 100e-9) & (time < 150e-9)] += first
    signal[(time > 300e-9) & (time < 320e-9)] -= second
    assert fit.settle_time(time, signal, 50e-9) == pytest.approx(320e-9 - 50e-9, abs=0.2e-9)


def test_settle_time_needs_a_final_window():
    time = np.arange(0, 300e-9, 1e-9)
    with pytest.raises(fit.FitError):
        fit.settle_time(time, np.ones_like(time), 0.0)


def test_peak_to_peak_reads_only_its_window():
    time = np.arange(0, 1e-6, 1e-9)
    signal = np.where(time < 500e-9, 4.0, 1.0) + np.where((time > 700e-9) & (time < 710e-9), 0.5, 0.0)
    assert fit.peak_to_peak(time, signal, 600e-9, 900e-9) == pytest.approx(0.5)


# RIPPLE

def ripple_wave(fast=130e-6, slow=5e-6, tau=50e-9, sense=1.0):
    time = np.arange(0, 3.1e-6, 0.1e-9)
    period, step = 1e-6, 0.05
    vddio = 3.3 + np.where(((time - 100e-9) % period) < period / 2, 0.025, -0.025)
    vddio[time < 100e-9] = 3.275
    pair = np.full_like(time, 0.8e-3) + sense * slow * (vddio - 3.3)
    edges = np.arange(100e-9, 3.1e-6, period / 2)
    for number, edge in enumerate(edges):
        change = step if number % 2 == 0 else -step
        after = time >= edge
        pair[after] += sense * (fast - slow) * change * np.exp(-(time[after] - edge) / tau)
    return time, vddio, pair


@pytest.mark.parametrize("sense", [1.0, -1.0])
def test_ripple_fit_recovers_its_sensitivities_with_their_sign(sense):
    result = fit.fit_ripple(*ripple_wave(sense=sense), settle_start=1.1e-6)
    assert result.fast_ua_per_v == pytest.approx(sense * 130, rel=0.03)
    assert result.slow_ua_per_v == pytest.approx(sense * 5.0, rel=0.03)
    assert result.tau_ns == pytest.approx(50, rel=0.05)
    assert result.vddio == pytest.approx(3.3, abs=1e-6)


@pytest.mark.parametrize("sense", [1.0, -1.0])
def test_ripple_fit_reads_the_tail_past_a_short_spike_the_other_way(sense):
    time, vddio, pair = ripple_wave(sense=sense)
    for number, edge in enumerate(np.arange(100e-9, 3.1e-6, 0.5e-6)):
        change = 0.05 if number % 2 == 0 else -0.05
        spike = (time >= edge) & (time < edge + 2e-9)
        pair[spike] -= sense * 200e-6 * change
    result = fit.fit_ripple(time, vddio, pair, settle_start=1.1e-6)
    # the tail's peak is read where the spike ends, 2 ns down its 50 ns decay
    assert result.fast_ua_per_v == pytest.approx(sense * (5 + 125 * np.exp(-2 / 50)), rel=0.01)
    assert result.tau_ns == pytest.approx(50, rel=0.15)


def test_ripple_fit_takes_its_levels_after_a_ramp_from_zero():
    time, vddio, pair = ripple_wave()
    ramp = time < 20e-9
    vddio[ramp] = 3.275 * time[ramp] / 20e-9
    result = fit.fit_ripple(time, vddio, pair, settle_start=1.1e-6)
    assert result.fast_ua_per_v == pytest.approx(130, rel=0.03)
    assert result.slow_ua_per_v == pytest.approx(5.0, rel=0.03)
    assert result.vddio == pytest.approx(3.3, abs=1e-6)


def test_ripple_fit_needs_a_moving_rail():
    time, vddio, pair = ripple_wave()
    with pytest.raises(fit.FitError):
        fit.fit_ripple(time, np.full_like(vddio, 3.3), pair, 1.1e-6)


# RF

def network(through_db, isolation_db):
    frequency = np.linspace(110e9, 170e9, 121)
    s = np.zeros((len(frequency), 3, 3), complex)
    s[:, 1, 0] = s[:, 0, 1] = 10 ** (-through_db / 20)
    s[:, 2, 0] = s[:, 0, 2] = 10 ** (-isolation_db / 20)
    return skrf.Network(frequency=frequency, s=s, z0=50, f_unit="Hz")


def test_loss_tables_keep_ports_apart():
    networks = {state: network(2.0 + number, 30.0 + number) for number, state in enumerate(fit.STATES)}
    tables = fit.loss_tables(networks)
    assert tables["tx"][0] == pytest.approx(np.full(13, 3.0))
    assert tables["tx"][1] == pytest.approx(np.full(13, 31.0))
    assert tables["gap"][1] == pytest.approx(np.full(13, 33.0))


def test_loss_per_ma_has_the_sign_of_the_change():
    networks = {"tx": network(2.40, 30), "tx_more": network(2.38, 30)}
    assert fit.loss_per_ma(networks, 0.4, 0.44) == pytest.approx(-0.5, rel=1e-3)
    networks = {"tx": network(2.38, 30), "tx_more": network(2.40, 30)}
    assert fit.loss_per_ma(networks, 0.4, 0.44) == pytest.approx(0.5, rel=1e-3)


def test_loss_tables_need_every_state():
    with pytest.raises(fit.FitError):
        fit.loss_tables({"tx": network(2, 30)})


# INPUTS

def write_table(path, header, rows):
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(str(value) for value in row) for row in rows) + "\n")


def test_reader_takes_named_columns(tmp_path):
    write_table(tmp_path / "a.txt", ["time", "pair", "v(en)"], [[0, 1, 2], [1, 3, 4], [2, 5, 6]])
    table = fit.read_wrdata(tmp_path / "a.txt", ["time", "v(en)"])
    assert list(table["v(en)"]) == [2, 4, 6]


@pytest.mark.parametrize("header, rows", [
    (["time", "pair"], [[0, 1], [1, "x"], [2, 3]]),
    (["time", "pair"], [[0, 1], [1, 2, 3], [2, 3]]),
    (["time", "pair"], [[0, 1], [0, 2], [1, 3]]),
    (["time", "pair"], [[0, 1], [1, "nan"], [2, 3]]),
    (["time", "other"], [[0, 1], [1, 2], [2, 3]]),
])
def test_reader_rejects_a_garbled_file(tmp_path, header, rows):
    write_table(tmp_path / "a.txt", header, rows)
    with pytest.raises(fit.FitError):
        fit.read_wrdata(tmp_path / "a.txt", ["time", "pair"])


def test_reader_rejects_a_missing_file(tmp_path):
    with pytest.raises(fit.FitError):
        fit.read_wrdata(tmp_path / "none.txt", ["time"])


def test_script_fails_on_an_empty_folder(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "model" / "fit.py"), str(tmp_path), "--base-ma", "0.4",
                           "--more-ma", "0.44", "--out", str(tmp_path / "p.svh")], capture_output=True, text=True)
    assert done.returncode != 0
    assert not (tmp_path / "p.svh").exists()
