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


# RAIL RESPONSE

def rail_case():
    """A response with a real pole, a resonant pair and a direct term, in A/V."""
    frequency = np.logspace(2, np.log10(5e9), 160)
    s = 2j * np.pi * frequency
    pole = -2 * np.pi * 1e6
    pair = complex(-2 * np.pi * 20e6, 2 * np.pi * 50e6)
    residue, pair_residue, direct = -2 * np.pi * 1e6 * 100e-6, complex(3e3, -1e3), -50e-6
    response = direct + residue / (s - pole) + pair_residue / (s - pair) + pair_residue.conjugate() / (s - pair.conjugate())
    dc = direct - residue / pole - 2 * (pair_residue / pair).real
    return frequency, response, dc, direct


def test_vector_fit_recovers_a_known_response():
    frequency, response, dc, direct = rail_case()
    fitted = fit.vector_fit(frequency, response, pairs=3)
    assert fitted.worst_error < 1e-4
    assert fitted.dc == pytest.approx(dc, rel=1e-4)
    assert fitted.direct == pytest.approx(direct, rel=1e-3)
    assert np.all(fitted.poles.real < 0)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_vector_fit_keeps_the_sign_and_size(sign):
    frequency, response, dc, _ = rail_case()
    fitted = fit.vector_fit(frequency, 2 * sign * response, pairs=3)
    assert fitted.dc == pytest.approx(2 * sign * dc, rel=1e-4)


def test_step_response_of_one_pole_is_its_exponential():
    # g0 + a s tau / (1 + s tau): a rail step of dv gives a dv exp(-t / tau) on top of the DC part
    tau, gain, dc = 20e-9, 150e-6, 10e-6
    frequency = np.logspace(3, 9.5, 120)
    s = 2j * np.pi * frequency
    fitted = fit.vector_fit(frequency, dc + gain * s * tau / (1 + s * tau), pairs=2)
    step = fit.STEP_NS * 1e-9
    time = np.arange(0, 200e-9, step)
    rail = np.where(time < 10e-9, 3.0, 3.05)
    dynamic = fit.step_response(rail, step, fitted)
    after = time >= 30e-9
    expected = gain * 0.05 * np.exp(-(time[after] - 10e-9) / tau)
    assert dynamic[after] == pytest.approx(expected, rel=0.03, abs=1e-9)
    assert dynamic[time < 10e-9] == pytest.approx(0.0, abs=1e-12)


def test_rail_fit_refuses_a_response_it_cannot_follow():
    frequency = np.logspace(2, 9, 100)
    rng = np.random.default_rng(1)
    response = 1e-4 * (1 + rng.uniform(-0.5, 0.5, frequency.size)) * np.exp(1j * rng.uniform(-3, 3, frequency.size))
    with pytest.raises(fit.FitError):
        fit.fit_rail(frequency, response)


@pytest.mark.parametrize("frequency, response", [
    (np.array([1e3, 1e4, 1e5]), np.ones(3, complex)),
    (np.logspace(3, 8, 40)[::-1], np.ones(40, complex)),
    (np.logspace(3, 8, 40), np.where(np.arange(40) == 5, np.nan, 1.0) + 0j),
])
def test_vector_fit_refuses_garbled_input(frequency, response):
    with pytest.raises(fit.FitError):
        fit.vector_fit(frequency, response)


def test_rail_ac_reader(tmp_path):
    case = ROOT / "tests" / "cases" / "model" / "rail_ac.txt"
    frequency, response = fit.read_rail_ac(case)
    fitted = fit.fit_rail(frequency, response)
    # the case is 12 uA/V at DC, see tests/cases/model/make_cases.py
    assert fitted.dc == pytest.approx(12e-6, rel=1e-3)


# DROPOUT AND RAIL-GOOD LEVELS

@pytest.mark.parametrize("order", [1, -1])
def test_dc_table_in_either_sweep_direction(order):
    vddio = np.arange(0.0, 3.61, 0.05)[::order]
    pair = np.clip(0.8e-3 * (vddio - 0.5), 0, 0.8e-3)
    table = fit.dc_table(vddio, pair)
    assert table[0] == pytest.approx(0.08)
    assert table[-1] == pytest.approx(0.8)
    assert np.interp(1.0, fit.DC_VOLTS, table) == pytest.approx(0.4)


def test_dc_table_needs_the_whole_range():
    vddio = np.arange(1.0, 3.61, 0.05)
    with pytest.raises(fit.FitError):
        fit.dc_table(vddio, np.ones_like(vddio))


def test_dc_sweep_reader(tmp_path):
    write_table(tmp_path / "dc.txt", ["v-sweep", "v(vddio)", "pair"], [[3.6, 3.59, 8e-4], [3.0, 2.99, 7.9e-4], [0.6, 0.6, 0.0]])
    table = fit.read_wrdata_sweep(tmp_path / "dc.txt")
    assert list(table["pair"]) == [8e-4, 7.9e-4, 0.0]
    write_table(tmp_path / "bad.txt", ["v-sweep", "v(vddio)", "pair"], [[3.6, 3.59, "x"], [3.0, 2.99, 7.9e-4], [0.6, 0.6, 0.0]])
    with pytest.raises(fit.FitError):
        fit.read_wrdata_sweep(tmp_path / "bad.txt")
    with pytest.raises(fit.FitError):
        fit.read_wrdata_sweep(tmp_path / "none.txt")


LEVELS_LOG = "rise_v = 2.7705\nfall_v = 2.58395\nio_fall_ns = 2.597\nrestart_ns = 31.174\n"


def test_levels_read_each_figure():
    levels = fit.read_levels(LEVELS_LOG)
    assert (levels.rise_v, levels.fall_v, levels.io_fall_ns, levels.restart_ns) == (2.7705, 2.58395, 2.597, 31.174)


@pytest.mark.parametrize("log", [
    LEVELS_LOG.replace("restart_ns = 31.174\n", ""),
    LEVELS_LOG + "rise_v = 2.8\n",
    LEVELS_LOG.replace("fall_v = 2.58395", "fall_v = x"),
    LEVELS_LOG.replace("fall_v = 2.58395", "fall_v = 2.9"),
])
def test_levels_refuse_a_garbled_log(log):
    with pytest.raises(fit.FitError):
        fit.read_levels(log)


def test_fit_folder_needs_its_runs(tmp_path):
    with pytest.raises(fit.FitError):
        fit.fit_folder(tmp_path)
    (tmp_path / "fit_run.txt").write_text("corner=slow\ntemp_c=-40\nvddio=3.0\n")
    with pytest.raises(fit.FitError):
        fit.fit_folder(tmp_path)


def test_parameters_need_every_corner_and_temperature():
    with pytest.raises(fit.FitError):
        fit.parameters({})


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
    done = subprocess.run([sys.executable, str(ROOT / "model" / "fit.py"), str(tmp_path), "--out", str(tmp_path / "p.svh")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert not (tmp_path / "p.svh").exists()
