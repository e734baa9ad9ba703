# ---------------------------------------------------------------------------
# test_training.py : loop, eye, error-rate and parameter-folder code
# ---------------------------------------------------------------------------
import math
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench"))

import jitter  # noqa: E402
import training  # noqa: E402
from jitter import JitterError  # noqa: E402
from training import TrainingError  # noqa: E402

UI = 62.5e-12
Q_1E12 = 7.034      # Gaussian tail of 1e-12


# ---------------------------------------------------------------------------
# Loop
# ---------------------------------------------------------------------------
def test_multiplier_of_ideal_loop():
    assert jitter.error_multiplier(8e6, 10.6e6, 1.0) == pytest.approx(2.76, abs=0.01)


def test_multiplier_grows_with_bandwidth_and_falls_with_frequency():
    assert jitter.error_multiplier(8e6, 21.2e6, 1.0) > 2 * jitter.error_multiplier(8e6, 10.6e6, 1.0)
    assert jitter.error_multiplier(16e6, 10.6e6, 1.0) < jitter.error_multiplier(8e6, 10.6e6, 1.0)


def test_loop_of_the_plan():
    # 6 uA/rad, 2 GHz/V, 3.3 kohm and 20 pF
    wn = math.sqrt(6e-6 * 2 * math.pi * 2e9 / 20e-12)
    found = jitter.loop(6e-6, 2e9, 3300, 20e-12)
    assert found["fn_hz"] == pytest.approx(wn / (2 * math.pi), rel=0.01)
    assert found["zeta"] == pytest.approx(3300 * 20e-12 * wn / 2, rel=0.01)
    assert 9e6 < found["fn_hz"] < 11e6
    assert 1.8 < found["zeta"] < 2.2


def test_loop_rejects_a_zero_gain():
    with pytest.raises(JitterError):
        jitter.loop(0.0, 2e9, 3300, 20e-12)
    with pytest.raises(JitterError):
        jitter.error_multiplier(8e6, float("nan"), 1.0)


# ---------------------------------------------------------------------------
# Error rate
# ---------------------------------------------------------------------------
def test_ber_of_a_centred_sampler():
    # both edges at Q 7.034 sigma, half the bits switch
    rate = jitter.ber([0.0], -0.5, 0.5, 0.5 / Q_1E12)
    assert rate == pytest.approx(1e-12, rel=0.05)


def test_ber_sees_which_edge_is_near():
    near_right = jitter.ber([0.1], -0.5, 0.3, 0.05)
    near_left = jitter.ber([-0.1], -0.3, 0.5, 0.05)
    assert near_right == pytest.approx(near_left, rel=1e-9)
    assert jitter.ber([0.1], -0.3, 0.5, 0.05) < jitter.ber([0.1], -0.5, 0.3, 0.05)


def test_ber_of_bad_input_fails():
    with pytest.raises(JitterError):
        jitter.ber([0.0], 0.5, -0.5, 0.01)
    with pytest.raises(JitterError):
        jitter.ber([], -0.5, 0.5, 0.01)
    with pytest.raises(JitterError):
        jitter.ber([float("nan")], -0.5, 0.5, 0.01)


def sine_error(amplitude_ui, static=0.0, count=250):
    phase = 2 * np.pi * np.arange(count) / count * 8
    return static + amplitude_ui * np.sin(phase)


def test_tolerance_of_a_clean_eye():
    # error of 0.25 UI peak at a 0.3 UIpp run, eye +-0.5 UI, almost no random jitter
    found = jitter.tolerance(sine_error(0.25), 0.3, -0.5, 0.5, 1e-5)
    assert found == pytest.approx(0.6, rel=0.01)


def test_tolerance_loses_the_static_offset_either_way():
    plus = jitter.tolerance(sine_error(0.25, +0.1), 0.3, -0.5, 0.5, 1e-5)
    minus = jitter.tolerance(sine_error(0.25, -0.1), 0.3, -0.5, 0.5, 1e-5)
    assert plus == pytest.approx(0.3 * 0.4 / 0.25, rel=0.01)
    assert minus == pytest.approx(plus, rel=1e-6)


def test_tolerance_takes_the_narrow_side():
    found = jitter.tolerance(sine_error(0.25), 0.3, -0.3, 0.5, 1e-5)
    swapped = jitter.tolerance(sine_error(0.25), 0.3, -0.5, 0.3, 1e-5)
    assert found == pytest.approx(0.3 * 0.3 / 0.25, rel=0.01)
    assert swapped == pytest.approx(found, rel=1e-6)


def test_tolerance_pays_for_random_jitter():
    sigma = 0.01
    found = jitter.tolerance(sine_error(0.25), 0.3, -0.5, 0.5, sigma)
    assert found < 0.6 - 0.3 * Q_1E12 * sigma / 0.25 * 0.8
    assert found > 0.6 - 0.3 * (Q_1E12 + 1) * sigma / 0.25


def test_tolerance_of_a_closed_eye_is_zero():
    assert jitter.tolerance(sine_error(0.25, 0.45), 0.3, -0.5, 0.5, 0.02) == 0.0
    assert jitter.tolerance(sine_error(0.25), 0.3, 0.0, 0.0, 0.02) == 0.0


def test_whole_periods():
    t = np.arange(300) * 4e-9
    _, values, count = jitter.whole_periods(t, np.zeros(300), 125e-9)
    assert count == 9
    assert values.size == int(9 * 125 / 4) + 1
    with pytest.raises(JitterError):
        jitter.whole_periods(t[:20], np.zeros(20), 125e-9)


# ---------------------------------------------------------------------------
# Eye edges
# ---------------------------------------------------------------------------
def nrz(bits, delay_ui=0.0, jitter_ui=0.0, ramp_ui=0.1, points=64):
    """NRZ wave of +-0.2 V; every other edge late by jitter_ui."""
    t = np.arange((len(bits) + int(delay_ui) + 4) * points) * UI / points
    v = np.full(t.size, 0.2 if bits[0] else -0.2)
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        shift = jitter_ui if index % 2 else -jitter_ui
        centre = (index + delay_ui + shift) * UI
        level = 0.2 if bits[index] else -0.2
        ramp = np.clip((t - centre) / (ramp_ui * UI) + 0.5, 0.0, 1.0)
        v = np.where(t >= centre - ramp_ui * UI / 2, -level + 2 * level * ramp, v)
    return t, v


BITS = training.spice.prbs7(254)


def test_eye_width_of_known_jitter():
    t, v = nrz(BITS, jitter_ui=0.1)
    found = jitter.eye_edges(t, v, UI, BITS[2:], 2 * UI, 200)
    assert found["width"] == pytest.approx(0.8, abs=0.02)
    assert found["left"] == pytest.approx(-0.4, abs=0.02)
    assert found["right"] == pytest.approx(0.4, abs=0.02)
    assert found["height"] == pytest.approx(0.4, abs=0.01)


def test_eye_edges_follow_the_crossings_not_the_bit_grid():
    t, v = nrz(BITS, delay_ui=17.3, jitter_ui=0.1)
    start = jitter.bit_start(t, v, UI, BITS[:64], 0.0)
    assert abs(start - 17.3 * UI) < 0.5 * UI
    found = jitter.eye_edges(t, v, UI, BITS, start, 200)
    assert found["left"] == pytest.approx(-0.4, abs=0.02)
    assert found["right"] == pytest.approx(0.4, abs=0.02)


def test_wrong_bit_closes_the_eye():
    t, v = nrz(BITS)
    middle = (30 + 0.5) * UI
    v = np.where(np.abs(t - middle) < 0.5 * UI, -v, v)
    found = jitter.eye_edges(t, v, UI, BITS[2:], 2 * UI, 200)
    assert found["width"] == 0.0
    assert found["height"] <= 0


def test_inverted_wave_is_not_aligned():
    t, v = nrz(BITS, delay_ui=5.0)
    with pytest.raises(JitterError):
        jitter.bit_start(t, -v, UI, BITS[:64], 0.0)


def test_eye_of_bad_input_fails():
    t, v = nrz(BITS)
    with pytest.raises(JitterError):
        jitter.eye_edges(t, v, UI, BITS, 1e-15, 400)
    with pytest.raises(JitterError):
        jitter.eye_edges(t, v, UI, [1] * 254, 1e-15, 200)
    with pytest.raises(JitterError):
        jitter.eye_edges(t[::-1], v, UI, BITS, 1e-15, 200)


def test_threshold_margin_narrows_the_eye():
    # ramps of 0.4 V over half a UI: 0.04 V of margin costs 0.05 UI each side
    t, v = nrz(BITS, jitter_ui=0.1, ramp_ui=0.5)
    plain = jitter.eye_edges(t, v, UI, BITS[2:], 2 * UI, 200)
    found = jitter.eye_edges(t, v, UI, BITS[2:], 2 * UI, 200, margin_v=0.04)
    assert plain["width"] == pytest.approx(0.8, abs=0.01)
    assert found["width"] == pytest.approx(0.7, abs=0.01)
    assert found["left"] == pytest.approx(-0.35, abs=0.01)
    assert found["right"] == pytest.approx(0.35, abs=0.01)
    assert found["height"] == pytest.approx(plain["height"])


def test_margin_above_the_levels_closes_the_eye():
    t, v = nrz(BITS)
    found = jitter.eye_edges(t, v, UI, BITS[2:], 2 * UI, 200, margin_v=0.25)
    assert found["width"] == 0.0
    assert found["height"] == pytest.approx(0.4, abs=0.01)
    with pytest.raises(JitterError):
        jitter.eye_edges(t, v, UI, BITS[2:], 2 * UI, 200, margin_v=-0.01)


# ---------------------------------------------------------------------------
# Parameter folder and model trace
# ---------------------------------------------------------------------------
def test_params_round_trip(tmp_path):
    steps = {"long": np.linspace(0, 0.7, 1536), "short": np.linspace(0, 0.78, 1536)}
    bands = {band: [(0.3, 15e9 + band * 1e9), (1.5, 17e9 + band * 1e9)] for band in range(8)}
    folder = training.write_params(tmp_path / "p", {"ui_s": UI, "pump_a": 1e-5}, steps, bands, "test")
    assert training.read_params(folder) == {"ui_s": pytest.approx(UI), "pump_a": pytest.approx(1e-5)}
    assert len([line for line in (folder / "channel_long.step").read_text().splitlines()
                if not line.startswith("#")]) == 1536
    copy = training.variant(folder, tmp_path / "q", pump_a=2e-5)
    assert training.read_params(copy)["pump_a"] == pytest.approx(2e-5)
    with pytest.raises(TrainingError):
        training.variant(folder, tmp_path / "r", no_such_name=1.0)


def test_params_refuse_a_bad_value(tmp_path):
    bands = {band: [(0.3, 15e9), (1.5, 17e9)] for band in range(8)}
    with pytest.raises(TrainingError):
        training.write_params(tmp_path / "p", {"ui_s": float("nan")}, {}, bands, "test")
    with pytest.raises(TrainingError):
        training.write_params(tmp_path / "p", {"ui_s": UI}, {}, {0: [(0.3, 15e9)]}, "test")


def test_trace_reading(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text("4.000 3 0.900000 4 1 0.01000 1 9 0\n8.000 3 0.900100 4 1 nan 1 10 1\n")
    trace = training.read_trace(path)
    assert trace.shape == (2, 9)
    assert math.isnan(trace[1, 5])
    assert trace[:, 7].tolist() == [9, 10]
    path.write_text("4.000 3 0.9 4 1 0.01 1\n8.000 3 0.9 4 1 0.01 1\n")
    with pytest.raises(TrainingError):
        training.read_trace(path)
    with pytest.raises(TrainingError):
        training.read_trace(tmp_path / "missing.txt")


def test_tracking_error_keeps_whole_periods_after_lock():
    time_ns = np.arange(1000) * 4.0
    error = np.where(time_ns < 2000, np.nan, 0.1 * np.sin(2 * np.pi * 8e6 * time_ns * 1e-9))
    values, periods = training.tracking_error(np.column_stack([time_ns] + [error] * 6), 1000.0)
    assert periods == int((time_ns[-1] - 2000) / 125)
    assert abs(np.mean(values)) < 1e-3


def test_missing_contract_function_fails():
    with pytest.raises(TrainingError):
        training.contract_function("fit", "no_such_function")
    with pytest.raises(TrainingError):
        training.contract_function("no_such_module", "band_tables")


def test_tuning_gain_is_taken_where_the_band_runs_at_16_ghz():
    ctrl = np.linspace(0.1, 2.4, 47)
    freq = np.where(ctrl < 1.0, 14e9 + 2.5e9 * ctrl, 16.5e9 + 1.0e9 * (ctrl - 1.0))
    rows = list(zip(ctrl, freq))
    assert training.local_tuning_gain(rows) == pytest.approx(2.5e9, rel=0.01)
    assert training.local_tuning_gain(rows, target_hz=17e9) == pytest.approx(1.0e9, rel=0.01)
    with pytest.raises(TrainingError):
        training.local_tuning_gain(rows, target_hz=20e9)


# ---------------------------------------------------------------------------
# Tolerance search with lost lock
# ---------------------------------------------------------------------------
def fake_trainer(holds_up_to, estimate):
    """Loses lock above holds_up_to UIpp, otherwise estimates the same tolerance at every amplitude."""
    amplitudes = []

    def trial(amplitude):
        amplitudes.append(amplitude)
        return None if amplitude > holds_up_to else estimate
    return trial, amplitudes


def test_search_follows_the_estimate_when_lock_holds():
    trial, amplitudes = fake_trainer(10.0, 0.8)
    tolerance, history = jitter.search_tolerance(trial, 0.5)
    assert tolerance == pytest.approx(0.8)
    assert amplitudes == [0.5, pytest.approx(0.8)]
    assert [found for _, found in history] == [0.8, 0.8]


def test_lost_lock_fails_its_amplitude():
    # 0.5 loses lock, 0.25 holds and estimates 0.45, 0.45 loses lock, 0.225 holds
    trial, amplitudes = fake_trainer(0.3, 0.45)
    tolerance, history = jitter.search_tolerance(trial, 0.5)
    assert amplitudes == [0.5, 0.25, pytest.approx(0.45), pytest.approx(0.225)]
    assert tolerance == pytest.approx(0.25)
    assert tolerance < 0.5


def test_estimate_below_the_lost_amplitude_stands():
    trial, _ = fake_trainer(0.3, 0.28)
    tolerance, history = jitter.search_tolerance(trial, 0.5)
    assert history[0] == (0.5, None)
    assert tolerance == pytest.approx(0.28)


def test_no_lock_at_any_amplitude_gives_zero():
    trial, amplitudes = fake_trainer(0.01, 0.45)
    tolerance, history = jitter.search_tolerance(trial, 0.5)
    assert tolerance == 0.0
    assert amplitudes == [0.5, 0.25, 0.125, 0.0625]
    assert all(found is None for _, found in history)


def test_estimate_above_every_held_amplitude_is_capped():
    # every run estimates 4.75 UIpp, and the search stops at 4 UIpp
    trial, amplitudes = fake_trainer(10.0, 4.75)
    tolerance, history = jitter.search_tolerance(trial, 0.5, highest_uipp=4.0)
    assert amplitudes == [0.5, 4.0]
    assert tolerance == pytest.approx(4.0)
    limit = jitter.capped_tolerance(history)
    assert limit["limit"] == "largest held"
    assert limit["largest_held_uipp"] == pytest.approx(4.0)


@pytest.mark.parametrize("history, expected, limit", [
    ([(0.5, 3.0), (3.0, 2.8)], 2.8, "estimate"),
    ([(0.5, 3.0), (3.0, 3.2)], 3.0, "estimate"),
    ([(3.0, 3.2), (0.5, 3.0)], 3.0, "estimate"),
    ([(0.5, 0.8), (0.8, None)], 0.5, "lost lock"),
    ([(0.5, None), (0.25, 0.45), (0.45, None), (0.225, 0.4)], 0.25, "largest held"),
    ([(0.5, 1.2), (1.0, 1.4)], 1.0, "largest held"),
    ([(0.5, None), (0.25, None)], 0.0, "lost lock"),
])
def test_capped_tolerance(history, expected, limit):
    found = jitter.capped_tolerance(history)
    assert found["tolerance"] == pytest.approx(expected)
    assert found["limit"] == limit


ABOVE_ROW = {"tolerance": 0.729, "limit": "estimate", "largest_held_uipp": 0.8, "lowest_lost_uipp": math.inf}
BELOW_ROW = {"tolerance": 0.19, "limit": "lost lock", "largest_held_uipp": 0.19, "lowest_lost_uipp": 0.4}


def test_probe_that_lost_lock_caps_an_estimate_above_the_row():
    # the fast_cold case of the planted loop fault: estimates 0.729 UIpp,
    # probe lost lock at 0.254 UIpp below the row's 0.5 UIpp
    found = jitter.probe_capped(ABOVE_ROW, 0.254, False, 0.5)
    assert found["tolerance"] == pytest.approx(0.254)
    assert found["limit"] == "probe lost lock"
    assert ABOVE_ROW["tolerance"] == 0.729


def test_probe_that_held_changes_nothing():
    assert jitter.probe_capped(ABOVE_ROW, 0.254, True, 0.5) == ABOVE_ROW
    assert jitter.probe_capped(BELOW_ROW, 0.254, True, 0.5) == BELOW_ROW


def test_tolerance_already_below_the_row_stands():
    found = jitter.probe_capped(BELOW_ROW, 0.254, False, 0.5)
    assert found == BELOW_ROW


@pytest.mark.parametrize("probe, row", [(0.6, 0.5), (0.0, 0.5), (float("nan"), 0.5), ("x", 0.5), (0.2, None)])
def test_garbled_probe_fails(probe, row):
    with pytest.raises(JitterError):
        jitter.probe_capped(ABOVE_ROW, probe, False, row)


@pytest.mark.parametrize("bad", [float("nan"), -0.1, "0.4", True])
def test_garbled_estimate_fails(bad):
    with pytest.raises(JitterError):
        jitter.search_tolerance(lambda amplitude: bad, 0.5)


EYES = {4: {"left": -0.2, "right": 0.2, "sigma_s": 0.5e-12},
        5: {"left": -0.4, "right": 0.4, "sigma_s": 0.5e-12}}


def test_sj_trial_counts_a_lost_lock_as_a_failure(monkeypatch, tmp_path):
    records = []
    monkeypatch.setattr(training, "train", lambda *args, **options: {"locked": True, "held": False})
    assert training.sj_trial(tmp_path, tmp_path, "p5ps", 0.5, EYES, records) is None
    monkeypatch.setattr(training, "train", lambda *args, **options: {"locked": False, "held": False})
    assert training.sj_trial(tmp_path, tmp_path, "p5ps", 0.5, EYES, records) is None
    assert records == [{"amplitude": 0.5, "held": False}] * 2


def jitter_trace(path, peak_ui, static_ui=0.0, locked_ns=1000.0):
    """Trace of a run locked at locked_ns whose phase error is a sine at 8 MHz after it."""
    time_ns = np.arange(1, 1001) * 4.0
    error = np.where(time_ns < locked_ns, np.nan,
                     static_ui + peak_ui * np.sin(2 * np.pi * 8e6 * time_ns * 1e-9 + 0.7))
    ctrl = 0.5 + time_ns * 1e-4
    codes = {phase: code for code, phase in training.sequencer_states().items()}
    state = np.where(time_ns < locked_ns, codes["qual"], codes["locked"])
    rows = [f"{t:.3f} 3 {v:.6f} 4 1 {'nan' if math.isnan(e) else f'{e:.6f}'} 1 {s} 0"
            for t, v, e, s in zip(time_ns, ctrl, error, state)]
    path.write_text("\n".join(rows) + "\n")
    return path


@pytest.mark.parametrize("code, other", [(5, 4), (4, 5)])
def test_sj_trial_takes_the_eye_of_the_code_it_ended_on(monkeypatch, tmp_path, code, other):
    trace = jitter_trace(tmp_path / "trace.txt", 0.05)
    run = {"locked": True, "held": True, "boost": code, "band": 3, "locked_ns": 1000.0, "trace": trace}
    monkeypatch.setattr(training, "train", lambda *args, **options: run)
    records = []
    found = training.sj_trial(tmp_path, tmp_path, "p5ps", 0.5, EYES, records)
    error, _ = training.tracking_error(training.read_trace(trace), 1000.0)
    sigma = 0.5e-12 / UI
    assert found == pytest.approx(jitter.tolerance(error, 0.5, EYES[code]["left"], EYES[code]["right"], sigma))
    assert found != pytest.approx(jitter.tolerance(error, 0.5, EYES[other]["left"], EYES[other]["right"], sigma))
    assert records[0]["boost"] == code
    assert records[0]["tracking_ui"] == pytest.approx(0.05, rel=0.01)


def test_sj_trial_on_a_code_without_an_eye_fails(monkeypatch, tmp_path):
    trace = jitter_trace(tmp_path / "trace.txt", 0.05)
    run = {"locked": True, "held": True, "boost": 6, "band": 3, "locked_ns": 1000.0, "trace": trace}
    monkeypatch.setattr(training, "train", lambda *args, **options: run)
    with pytest.raises(TrainingError):
        training.sj_trial(tmp_path, tmp_path, "p5ps", 0.5, EYES, [])


# ---------------------------------------------------------------------------
# Tracking at 8 MHz against the fitted loop
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("peak, static", [(0.05, 0.0), (0.02, 0.08), (0.08, -0.03)])
def test_tracking_peak_of_a_known_sine(tmp_path, peak, static):
    trace = training.read_trace(jitter_trace(tmp_path / "trace.txt", peak, static))
    assert training.tracking_peak(trace, 1000.0) == pytest.approx(peak, rel=0.01)


def test_tracking_peak_without_a_lock_fails(tmp_path):
    trace = training.read_trace(jitter_trace(tmp_path / "trace.txt", 0.05, locked_ns=4100.0))
    with pytest.raises(TrainingError):
        training.tracking_peak(trace, 4100.0)


def test_sine_fit_of_a_known_wave():
    t = np.arange(400) * 2.5e-9
    wave = 0.03 + 0.05 * np.sin(2 * np.pi * 8e6 * t + 1.1)
    found = jitter.sine_fit(t, wave, 8e6)
    assert found["amplitude"] == pytest.approx(0.05, rel=1e-6)
    assert found["mean"] == pytest.approx(0.03, rel=1e-6)
    assert jitter.sine_fit(t, -wave, 8e6)["amplitude"] == pytest.approx(0.05, rel=1e-6)
    assert jitter.sine_fit(t, wave, 16e6)["amplitude"] < 0.005


def test_sine_fit_of_bad_input_fails():
    t = np.arange(400) * 2.5e-9
    with pytest.raises(JitterError):
        jitter.sine_fit(t[:20], np.zeros(20), 8e6)
    with pytest.raises(JitterError):
        jitter.sine_fit(t, np.full(400, np.nan), 8e6)
    with pytest.raises(JitterError):
        jitter.sine_fit(t, np.zeros(300), 8e6)


def test_tracking_check_both_ways():
    # 0.5 UIpp against 0.05 UI of error is a multiplier of 5
    assert jitter.tracking_check(0.5, 0.05, 5.0)["measured"] == pytest.approx(5.0)
    assert jitter.tracking_check(0.5, 0.05, 4.5)["within"]
    high = jitter.tracking_check(0.5, 0.05, 4.0)
    low = jitter.tracking_check(0.5, 0.05, 6.5)
    assert high["error_pct"] == pytest.approx(25.0) and not high["within"]
    assert low["error_pct"] == pytest.approx(-23.08, abs=0.01) and not low["within"]
    with pytest.raises(JitterError):
        jitter.tracking_check(0.5, 0.0, 5.0)
    with pytest.raises(JitterError):
        jitter.tracking_check(0.5, 0.05, float("nan"))


def simulated_multiplier(kpd, kvco, r, c, c2, f_hz=8e6, peak=0.1, periods=24, steps=2000):
    """Input phase over tracking error of a linear loop run step by step, as the model runs it."""
    dt = 1 / f_hz / steps
    v = v_c = phase = 0.0
    times, errors = [], []
    for index in range(periods * steps):
        t = index * dt
        error = peak * math.sin(2 * math.pi * f_hz * t) - phase
        current = kpd * 2 * math.pi * error
        # backward Euler of the node and the series branch, as in loop_filter.sv
        alpha = (c / dt) / (c / dt + 1 / r)
        beta = (1 / r) / (c / dt + 1 / r)
        v = (c2 / dt * v + current + alpha * v_c / r) / (c2 / dt + (1 - beta) / r)
        v_c = alpha * v_c + beta * v
        phase += kvco * v * dt
        if index >= periods // 2 * steps:
            times.append(t)
            errors.append(error)
    return peak / jitter.sine_fit(np.array(times), np.array(errors), f_hz)["amplitude"]


@pytest.mark.parametrize("r, c2", [(3300, 0.0), (3300, 0.3e-12), (1650, 0.3e-12), (6600, 1e-12)])
def test_multiplier_of_a_known_loop(r, c2):
    expected = jitter.loop_multiplier(8e6, 6e-6, 2e9, r, 20e-12, c2)
    assert simulated_multiplier(6e-6, 2e9, r, 20e-12, c2) == pytest.approx(expected, rel=0.02)


def test_multiplier_without_shunt_is_the_second_order_one():
    found = jitter.loop(6e-6, 2e9, 3300, 20e-12)
    second = jitter.error_multiplier(8e6, found["fn_hz"], found["zeta"])
    assert jitter.loop_multiplier(8e6, 6e-6, 2e9, 3300, 20e-12, 0.0) == pytest.approx(second, rel=1e-9)
    assert jitter.loop_multiplier(8e6, 12e-6, 2e9, 3300, 20e-12, 0.0) > 1.9 * second


def textbook_margin(kpd, kvco, r, c, c2):
    """Phase margin from K (1 + s R C) / (s^2 (C + C2) (1 + s R Cs)), Cs the series C and C2."""
    k = kpd * 2 * math.pi * kvco
    cs = c * c2 / (c + c2)
    w = np.logspace(5, 11, 600001)
    gain = k / ((c + c2) * w ** 2) * np.hypot(1, w * r * c) / np.hypot(1, w * r * cs)
    wc = w[np.argmin(np.abs(np.log(gain)))]
    return math.degrees(math.atan(wc * r * c) - math.atan(wc * r * cs)), wc / (2 * math.pi)


@pytest.mark.parametrize("r, c2", [(3300, 0.0), (3300, 0.32e-12), (4950, 0.32e-12), (2000, 0.5e-12)])
def test_phase_margin_of_a_known_loop(r, c2):
    margin, crossover = textbook_margin(6e-6, 2e9, r, 20e-12, c2)
    found = jitter.phase_margin(6e-6, 2e9, r, 20e-12, c2)
    assert found["margin_deg"] == pytest.approx(margin, abs=0.05)
    assert found["crossover_hz"] == pytest.approx(crossover, rel=1e-3)


def test_phase_margin_falls_with_the_shunt_and_with_r():
    base = jitter.phase_margin(6e-6, 2e9, 3300, 20e-12, 0.3e-12)["margin_deg"]
    assert jitter.phase_margin(6e-6, 2e9, 3300, 20e-12, 0.6e-12)["margin_deg"] < base - 5
    assert jitter.phase_margin(6e-6, 2e9, 6600, 20e-12, 0.3e-12)["margin_deg"] < base - 5
    # without a shunt the zero alone sets it: atan(4 zeta^2) near 86 degrees at zeta 2
    assert jitter.phase_margin(6e-6, 2e9, 3300, 20e-12, 0.0)["margin_deg"] > 85


def pole(frequency, fp=300e6):
    return 1 / (1 + 1j * np.asarray(frequency) / fp)


def test_phase_margin_with_a_measured_pole():
    # a 300 MHz pole sampled at 20 points a decade, as the AC run gives it
    frequency = np.logspace(6, 10, 81)
    response = jitter.measured_response(frequency, -3.0 * pole(frequency))
    found = jitter.phase_margin(6e-6, 2e9, 3300, 20e-12, 0.3e-12, response)
    w = np.logspace(6, 10, 400001)
    exact = jitter.open_loop(w, 6e-6, 2e9, 3300, 20e-12, 0.3e-12) * pole(w)
    index = int(np.argmin(np.abs(np.log(np.abs(exact)))))
    assert found["margin_deg"] == pytest.approx(180 + math.degrees(np.angle(exact[index])), abs=0.2)
    assert found["crossover_hz"] == pytest.approx(w[index], rel=0.01)
    plain = jitter.phase_margin(6e-6, 2e9, 3300, 20e-12, 0.3e-12)
    assert plain["margin_deg"] - found["margin_deg"] == pytest.approx(
        math.degrees(math.atan(found["crossover_hz"] / 300e6)), abs=1.0)


def test_measured_response_is_normalised_and_bounded():
    frequency = np.logspace(6, 10, 81)
    response = jitter.measured_response(frequency, 5e-5 * pole(frequency))
    assert response(1e3) == pytest.approx(1.0, rel=1e-6)
    assert response(300e6) == pytest.approx(complex(pole(300e6)), rel=0.01)
    assert response(np.array([1e6, 1e10])).shape == (2,)
    with pytest.raises(JitterError):
        response(2e10)
    with pytest.raises(JitterError):
        jitter.measured_response(frequency[::-1], pole(frequency))
    with pytest.raises(JitterError):
        jitter.measured_response(frequency, np.zeros(81))
    with pytest.raises(JitterError):
        jitter.measured_response(frequency[:1], pole(frequency[:1]))


def test_phase_margin_of_bad_input_fails():
    with pytest.raises(JitterError):
        jitter.phase_margin(6e-6, 2e9, 3300, 20e-12, -1e-13)
    with pytest.raises(JitterError):
        jitter.phase_margin(0.0, 2e9, 3300, 20e-12, 0.3e-12)
    with pytest.raises(JitterError):
        jitter.open_loop([0.0, 1e6], 6e-6, 2e9, 3300, 20e-12, 0.3e-12)


def test_shunt_pole():
    assert jitter.shunt_pole(3300, 20e-12, 0.3e-12) == pytest.approx(163.2e6, rel=0.002)
    with pytest.raises(JitterError):
        jitter.shunt_pole(3300, 20e-12, 0.0)


# ---------------------------------------------------------------------------
# ctrl node load and random jitter
# ---------------------------------------------------------------------------
def impedance_rows(path, frequencies, capacitance, resistance=10e3):
    lines = []
    for f in frequencies:
        z = 1 / (1 / resistance + 2j * math.pi * f * capacitance)
        lines.append(f"{f:.6e} {z.real:.9e} {z.imag:.9e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_load_capacitance_of_a_known_node(tmp_path):
    path = impedance_rows(tmp_path / "z.txt", [50e6, 100e6, 150e6], 0.15e-12)
    assert training.load_capacitance(path, 100e6) == pytest.approx(0.15e-12, rel=1e-4)
    path = impedance_rows(tmp_path / "z.txt", [50e6, 100e6, 150e6], 0.3e-12, resistance=1e3)
    assert training.load_capacitance(path, 100e6) == pytest.approx(0.3e-12, rel=1e-4)


def test_load_capacitance_of_bad_input_fails(tmp_path):
    with pytest.raises(TrainingError):
        training.load_capacitance(tmp_path / "missing.txt", 100e6)
    path = impedance_rows(tmp_path / "z.txt", [50e6, 150e6], 0.15e-12)
    with pytest.raises(TrainingError):
        training.load_capacitance(path, 100e6)
    path.write_text("5e7 1.0 2.0\n1e8 1.0 2.0\n")
    with pytest.raises(TrainingError):
        training.load_capacitance(path, 100e6)
    path.write_text("5e7 1.0 -2.0\n1e8 1.0 garbled\n")
    with pytest.raises(TrainingError):
        training.load_capacitance(path, 100e6)


def test_ctrl_at_lock(tmp_path):
    trace = jitter_trace(tmp_path / "trace.txt", 0.05)
    assert training.ctrl_at_lock({"trace": trace, "locked_ns": 2002.0}) == pytest.approx(0.5 + 2000e-4)
    with pytest.raises(TrainingError):
        training.ctrl_at_lock({"trace": trace, "locked_ns": 1.0})


def test_ctrl_load_deck_has_the_locked_loads():
    inputs = {"header": "h.spice", "cells": "c.spice", "vdd": 1.2}
    deck = training.ctrl_load_deck(inputs, 5, 0.734)
    assert "vtoi" in deck and "vco_core" in deck
    assert "vpden pd_en 0 {vdd}" in deck
    assert "vband0 band0 0 1.2" in deck and "vband1 band1 0 0" in deck and "vband2 band2 0 1.2" in deck
    assert "vpin pin 0 0.7340" in deck


def test_random_jitter_of_a_known_slope():
    # flat unit stage, a sine of 0.1 V at 4 GHz crosses zero at 2.51 V/ns
    stage = {"gain": 1.0, "fz_hz": 1e9, "fp1_hz": 1e9, "fp2_hz": 1e15}
    t = np.arange(4000) * 1e-12
    v = 0.1 * np.sin(2 * np.pi * 4e9 * t)
    values = {"noise_v_rms": 1e-3, "driver_rj_s": 0.3e-12, "vco_rj_s": 0.4e-12}
    total, noise = training.random_jitter_s(values, stage, t, v)
    assert noise == pytest.approx(1e-3 / (0.1 * 2 * math.pi * 4e9), rel=0.02)
    assert total == pytest.approx(math.sqrt(0.3e-12 ** 2 + 0.4e-12 ** 2 + noise ** 2), rel=1e-9)


# ---------------------------------------------------------------------------
# Detector runs and the boost check
# ---------------------------------------------------------------------------
class FakeCore:
    """Lock at 20 ps, 0.5 uA/ps through it, the flop window centred at 23 ps."""
    WORKERS = 2

    def __init__(self, tmp_path):
        self.folder = tmp_path

    def check_inputs(self, header, cells, folder):
        return header, cells, pathlib.Path(folder)

    def operating_seed(self, header, cells, folder):
        return "seed"

    def lock_run(self, header, cells, folder, delay, seeded=None):
        phase = delay % UI
        return {"phase": phase, "delay": delay, "current": 0.5e-6 * (phase * 1e12 - 20.0)}

    def find_lock(self, header, cells, folder, seeded=None):
        return 20.0, [self.lock_run(header, cells, folder, 18e-12), self.lock_run(header, cells, folder, 21e-12)]

    def slide_run(self, header, cells, folder, seeded=None):
        return {"centre": 23e-12, "uncertainty": 0.1e-12, "errors": 0}


def test_detector_runs_share_the_lock_runs(monkeypatch, tmp_path):
    monkeypatch.setitem(sys.modules, "core", FakeCore(tmp_path))
    found = training.detector_runs("h", "c", tmp_path, sweep_ps=(-12.0, 12.0), window=True)
    assert found["runs"] == 4
    assert found["phase_ps"] == pytest.approx([8.0, 18.0, 21.0, 32.0])
    assert found["lock_phase_ps"] == 20.0
    assert found["signed_offset_ps"] == pytest.approx(-3.0)
    assert found["offset_ps"] == pytest.approx(3.0)
    gain = training.fit.detector_gain(found["phase_ps"], found["ctrl_current_a"], 20.0, UI, 16.0)
    assert gain["kpd_a_per_rad"] == pytest.approx(0.5e-6 * 62.5 / (2 * math.pi), rel=1e-6)
    plain = training.detector_runs("h", "c", tmp_path, sweep_ps=(-6.0,))
    assert "signed_offset_ps" not in plain
    assert plain["phase_ps"] == pytest.approx([14.0, 18.0, 21.0])


def test_detector_runs_unwrap_about_the_lock(monkeypatch, tmp_path):
    fake = FakeCore(tmp_path)
    fake.find_lock = lambda *args, **options: (60.0, [fake.lock_run("h", "c", tmp_path, 58e-12)])
    monkeypatch.setitem(sys.modules, "core", fake)
    found = training.detector_runs("h", "c", tmp_path, sweep_ps=(6.0,))
    assert found["phase_ps"] == pytest.approx([58.0, 66.0])


def flat_response(spread_db):
    frequency = np.logspace(6, 10.6, 93)
    return {"frequency": frequency, "channel": 10 ** (spread_db * np.log10(frequency / 1e6) / 4.6 / 20)}


def test_boost_check_takes_the_flattest_code():
    code, table = training.boost_check({0: flat_response(9.0), 1: flat_response(-2.0), 2: flat_response(4.0)})
    assert code == 1
    assert table[0] > table[2] > table[1]
    assert table[1] == pytest.approx(2.0 * math.log10(8e9 / 1e6) / 4.6, rel=0.01)


def test_boost_check_of_a_short_response_fails():
    short = flat_response(1.0)
    short = {"frequency": short["frequency"][10:], "channel": short["channel"][10:]}
    with pytest.raises(TrainingError):
        training.boost_check({0: short})


# ---------------------------------------------------------------------------
# Lock runs: phases from the sequencer state, restarts, phase error
# ---------------------------------------------------------------------------
ROOT = pathlib.Path(__file__).resolve().parent.parent
STATE_CODES = {name: int(code) for name, code in
               re.findall(r"\b(ST_\w+)\s*=\s*4'd(\d+)", (ROOT / "rtl" / "lane_seq.sv").read_text())}
DETECTOR_ON = {"ST_PULLIN", "ST_BOOST", "ST_BOOST_PICK", "ST_QUAL", "ST_LOCKED"}
RESET_NS = 100.0


def lock_trace(segments, hold_ns=1024.0, error_ui=0.02):
    """Trace rows every 4 ns from (state, ns) segments after reset.

    The boost search steps through codes 0 to 7 and picks 4, each band search
    holds ctrl for hold_ns before its first count window, and pd_en follows
    the state as in the logic.
    """
    bounds, start = [], RESET_NS
    for name, length in segments:
        bounds.append((start, start + length, name))
        start += length
    rows, boost = [], 4
    for time in np.arange(4.0, start + 1e-9, 4.0):
        name, begin, end = "ST_START", 0.0, RESET_NS
        for first, last, state in bounds:
            if first < time <= last:
                name, begin, end = state, first, last
                break
        if name == "ST_BOOST":
            boost = min(7, int((time - begin) / ((end - begin) / 8)))
        elif name == "ST_BOOST_PICK":
            boost = 4
        on = name in DETECTOR_ON
        rows.append([time, 3, 0.9, boost, int(on), error_ui if on else math.nan, 1,
                     STATE_CODES[name], int(name == "ST_BAND" and time - begin > hold_ns)])
    return np.array(rows)


def run_figures(segments, locked=True, cycles=None):
    """Summary lines of a model run made of these segments, locked at the start of ST_LOCKED."""
    figures = {"reset_ns": RESET_NS, "end_ns": RESET_NS + sum(length for _, length in segments)}
    if locked:
        names = [name for name, _ in segments]
        figures["locked_ns"] = RESET_NS + sum(length for _, length in segments[:names.index("ST_LOCKED")])
        figures["lock_cycles"] = cycles
    return figures


START_UP = [("ST_START", 256), ("ST_IDLE", 8)]
SEARCH = [("ST_BAND", 4200), ("ST_BAND_PICK", 8)]
BOOST = [("ST_BOOST", 2000), ("ST_BOOST_PICK", 8)]

# The review's first case: qualifies once, fails, searches again and never
# locks in 60 us. Taking the run's end and the span of all boost changes
# gave 32.75 us here.
NEVER = (START_UP + SEARCH + [("ST_TRIM", 9000), ("ST_PULLIN", 1024)] + BOOST + [("ST_QUAL", 3000)]
         + SEARCH + [("ST_TRIM", 14912), ("ST_PULLIN", 1024)] + BOOST + [("ST_QUAL", 18244)])

# The review's second case: the first qualification fails, and the second
# search locks. Taking the span of all boost changes gave 13 us, and the time
# from the first band search less the two boost searches is 29 us.
RELOCK = (START_UP + SEARCH + [("ST_TRIM", 3400), ("ST_PULLIN", 1024)] + BOOST + [("ST_QUAL", 3000)]
          + SEARCH + [("ST_TRIM", 8040), ("ST_PULLIN", 1024)] + BOOST + [("ST_QUAL", 4096), ("ST_LOCKED", 1100)])

CLEAN = (START_UP + SEARCH + [("ST_TRIM", 9000), ("ST_PULLIN", 1024)] + BOOST + [("ST_QUAL", 4096)]
         + [("ST_LOCKED", 1100)])
CLEAN_NS = 4208 + 9000 + 1024 + 4096


def test_review_run_that_never_locks_fails():
    assert sum(length for _, length in NEVER) == 60000 - RESET_NS
    verdict = training.lock_verdict(lock_trace(NEVER), run_figures(NEVER, locked=False))
    assert math.isnan(verdict["lock_time_us"])
    assert "never locked" in verdict["problem"] and "2 band searches" in verdict["problem"]
    assert verdict["restarts"] == 1
    assert verdict["phases_ns"]["boost"] == pytest.approx(2 * 2008, abs=8)
    assert verdict["phases_ns"]["qual"] == pytest.approx(3000 + 18244, abs=8)


def test_review_relock_fails_as_a_restart_with_the_true_time():
    figures = run_figures(RELOCK, cycles=29000 // 8)
    verdict = training.lock_verdict(lock_trace(RELOCK), figures)
    assert math.isnan(verdict["lock_time_us"])
    assert verdict["restarts"] == 1
    assert verdict["true_time_us"] == pytest.approx(29.0, abs=0.01)
    assert "restarted the band search" in verdict["problem"] and "29.00 us" in verdict["problem"]


def test_clean_lock_leaves_out_only_the_boost_search():
    figures = run_figures(CLEAN, cycles=CLEAN_NS // 8)
    trace = lock_trace(CLEAN)
    verdict = training.lock_verdict(trace, figures)
    assert verdict["problem"] is None
    assert verdict["lock_time_us"] == pytest.approx(CLEAN_NS / 1e3, abs=0.01)
    phases = verdict["phases_ns"]
    assert phases["start"] == pytest.approx(264, abs=4)
    assert phases["hold"] == pytest.approx(1024, abs=4)
    assert phases["band"] == pytest.approx(4208 - 1024, abs=4)
    assert phases["trim"] == pytest.approx(9000, abs=4)
    assert phases["pullin"] == pytest.approx(1024, abs=4)
    assert phases["boost"] == pytest.approx(2008, abs=4)
    assert phases["qual"] == pytest.approx(4096, abs=4)
    assert training.lock_held(trace)


def test_longer_boost_search_leaves_the_lock_time_alone():
    slow = [("ST_BOOST", 6000) if name == "ST_BOOST" else (name, length) for name, length in CLEAN]
    verdict = training.lock_verdict(lock_trace(slow), run_figures(slow, cycles=CLEAN_NS // 8))
    assert verdict["lock_time_us"] == pytest.approx(CLEAN_NS / 1e3, abs=0.01)
    assert verdict["phases_ns"]["boost"] == pytest.approx(6008, abs=4)


def test_lock_count_of_the_logic_must_agree():
    trace = lock_trace(CLEAN)
    with pytest.raises(TrainingError):
        training.lock_verdict(trace, run_figures(CLEAN, cycles=(CLEAN_NS + 1000) // 8))
    with pytest.raises(TrainingError):
        training.lock_verdict(trace, run_figures(CLEAN, cycles=(CLEAN_NS - 1000) // 8))
    figures = run_figures(CLEAN, cycles=0)
    del figures["lock_cycles"]
    with pytest.raises(TrainingError):
        training.lock_verdict(trace, figures)


def test_lock_lost_after_lock_is_not_held():
    lost = CLEAN[:-1] + [("ST_LOCKED", 500), ("ST_BAND", 600)]
    trace = lock_trace(lost)
    assert not training.lock_held(trace)
    verdict = training.lock_verdict(trace, run_figures(lost, cycles=CLEAN_NS // 8))
    assert math.isnan(verdict["lock_time_us"]) and "lost lock" in verdict["problem"]


def test_pd_en_dropped_after_its_first_rise_is_not_held():
    trace = lock_trace(CLEAN)
    trace[(trace[:, 0] > 16000) & (trace[:, 0] < 16100), 4] = 0.0
    assert not training.lock_held(trace)
    assert not training.lock_held(lock_trace(START_UP + SEARCH))


def test_unknown_state_or_short_trace_fails():
    trace = lock_trace(CLEAN)
    trace[100, 7] = 15
    with pytest.raises(TrainingError):
        training.lock_verdict(trace, run_figures(CLEAN, cycles=CLEAN_NS // 8))
    trace = lock_trace(CLEAN)
    with pytest.raises(TrainingError):
        training.lock_verdict(trace[trace[:, 0] < 10000], run_figures(CLEAN, cycles=CLEAN_NS // 8))


def test_state_table_follows_the_rtl(tmp_path):
    states = training.sequencer_states()
    assert states[STATE_CODES["ST_BOOST"]] == "boost" and states[STATE_CODES["ST_QUAL"]] == "qual"
    text = (ROOT / "rtl" / "lane_seq.sv").read_text()
    extra = tmp_path / "extra.sv"
    extra.write_text(text.replace("ST_WAIT_SD    = 4'd12", "ST_WAIT_SD    = 4'd12,\n        ST_NEW = 4'd13"))
    with pytest.raises(TrainingError):
        training.sequencer_states(extra)
    with pytest.raises(TrainingError):
        training.sequencer_states(tmp_path / "missing.sv")


def test_phase_error_after_lock():
    trace = lock_trace(CLEAN)
    locked_ns = run_figures(CLEAN)["locked_ns"]
    assert training.phase_error_after(trace, locked_ns) == pytest.approx(0.02)
    spiked = trace.copy()
    spiked[spiked[:, 0] == locked_ns + 996, 5] = -0.3
    assert training.phase_error_after(spiked, locked_ns) == pytest.approx(0.3)
    spiked[spiked[:, 0] == locked_ns + 996, 5] = 0.02
    spiked[spiked[:, 0] == locked_ns + 1004, 5] = 0.3
    assert training.phase_error_after(spiked, locked_ns) == pytest.approx(0.02)
    assert math.isnan(training.phase_error_after(trace[trace[:, 0] < locked_ns + 500], locked_ns))
    blank = trace.copy()
    blank[blank[:, 0] > locked_ns, 5] = math.nan
    assert training.phase_error_after(blank, locked_ns) == math.inf


def test_phase_error_misses_name_the_runs():
    runs = {("long", "low"): {"locked": True, "phase_error_ui": 0.12},
            ("long", "high"): {"locked": True, "phase_error_ui": 0.05},
            ("short", "low"): {"locked": True, "phase_error_ui": math.nan},
            ("short", "high"): {"locked": False, "phase_error_ui": math.nan}}
    misses = training.phase_error_misses(runs)
    assert len(misses) == 2
    assert misses[0].startswith("long from ctrl low") and misses[1].startswith("short from ctrl low")


def test_lock_row_takes_the_worst_and_fails_on_any_missing_time():
    assert training.lock_row([24.6, 25.1]) == 25.1
    assert training.lock_row([25.1, 24.6]) == 25.1
    assert math.isnan(training.lock_row([math.nan, 10.0]))
    assert math.isnan(training.lock_row([10.0, math.nan]))
    assert math.isnan(training.lock_row([]))


def test_report_lock_prints_every_phase(capsys):
    verdict = training.lock_verdict(lock_trace(RELOCK), run_figures(RELOCK, cycles=29000 // 8))
    run = {"problem": verdict["problem"], "restarts": verdict["restarts"], "band": 3, "boost": 4,
           "lock_time_us": verdict["lock_time_us"], "phase_error_ui": 0.02,
           "phases_us": {name: value / 1e3 for name, value in verdict["phases_ns"].items()}}
    figures = {}
    training.report_lock(figures, "long", "low", run)
    text = capsys.readouterr().out
    assert text.startswith("lock long from ctrl low: FAILED")
    for words in ("hold", "band search", "trim", "pull-in", "boost search", "qualification"):
        assert words in text
    assert "lock_long_low_us" not in figures and figures["lock_long_low_restarts"] == 1


# ---------------------------------------------------------------------------
# Model detector gain, open loop, against the core sweep
# ---------------------------------------------------------------------------
TYPICAL = ROOT / "tests" / "cases" / "model_typical"
DOUBLED = ROOT / "tests" / "cases" / "detector_gain_doubled.patch"


def sweep(kpd_a_per_rad, lock_ps=20.0):
    """Core-style sweep about lock_ps, linear within 8.5 ps and flattened beyond."""
    phase = np.array([-12.0, -6.0, -0.4, 0.3, 6.0, 12.0]) + lock_ps
    distance = np.clip(phase - lock_ps, -9.0, 9.0)
    return {"phase_ps": phase.tolist(), "ctrl_current_a": (kpd_a_per_rad * 2 * np.pi * distance / 62.5).tolist(),
            "lock_phase_ps": lock_ps}


def test_sweep_kpd_uses_the_points_near_lock():
    assert training.sweep_kpd(sweep(6e-6)) == pytest.approx(6e-6, rel=1e-6)
    assert training.sweep_kpd(sweep(3e-6, lock_ps=58.0)) == pytest.approx(3e-6, rel=1e-6)


def test_kpd_check_both_ways():
    assert training.kpd_check(6.6e-6, 6e-6) == pytest.approx(10.0)
    assert training.kpd_check(5.4e-6, 6e-6) == pytest.approx(-10.0)
    for model, swept in ((7.5e-6, 6e-6), (4.5e-6, 6e-6), (6e-6, 7.6e-6), (6e-6, 4.5e-6), (-6e-6, 6e-6)):
        with pytest.raises(TrainingError):
            training.kpd_check(model, swept)
    for model, swept in ((math.nan, 6e-6), (6e-6, 0.0), (6e-6, math.inf)):
        with pytest.raises(TrainingError):
            training.kpd_check(model, swept)


def test_open_loop_gain_of_the_clean_model(tmp_path):
    found = training.model_detector_gain(TYPICAL, tmp_path, "long", 4)
    assert found["phase_ps"] == [-6.0, 0.0, 6.0]
    assert found["current_a"][0] < 0 < found["current_a"][2]
    assert found["kpd_a_per_rad"] == pytest.approx(6e-6, rel=0.02)
    assert abs(found["zero_error_ps"]) < 0.5
    assert abs(training.kpd_check(found["kpd_a_per_rad"], training.sweep_kpd(sweep(6e-6)))) < 2.0


def test_open_loop_gain_of_a_doubled_detector_fails(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "model", copy / "model")
    done = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(DOUBLED)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    found = training.model_detector_gain(TYPICAL, tmp_path / "run", "long", 4, model_dir=copy / "model")
    assert found["kpd_a_per_rad"] == pytest.approx(12e-6, rel=0.02)
    with pytest.raises(TrainingError):
        training.kpd_check(found["kpd_a_per_rad"], training.sweep_kpd(sweep(6e-6)))


def test_open_loop_run_without_parameters_fails(tmp_path):
    with pytest.raises(TrainingError):
        training.model_detector_gain(tmp_path / "missing", tmp_path / "run")
    with pytest.raises(TrainingError):
        training.model_detector_gain(TYPICAL, tmp_path / "run2", model_dir=tmp_path / "no_model")


# ---------------------------------------------------------------------------
# Model CPU count
# ---------------------------------------------------------------------------
BUSY = "import time\nend = time.process_time() + {}\nwhile time.process_time() < end: pass\nprint('done')"


def test_model_cpu_counts_a_busy_run_and_keeps_its_output():
    before = training.model_cpu()
    done = training.timed([sys.executable, "-c", BUSY.format(0.6)])
    assert done.returncode == 0 and done.stdout == "done\n"
    assert 0.5 < training.model_cpu() - before < 1.2


def test_model_cpu_of_an_idle_run_is_not_its_elapsed_time():
    before = training.model_cpu()
    training.timed([sys.executable, "-c", "import time; time.sleep(0.6)"])
    assert training.model_cpu() - before < 0.3


def test_model_cpu_of_runs_in_threads_is_each_counted_once():
    import concurrent.futures
    before = training.model_cpu()
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(training.timed, [sys.executable, "-c", BUSY.format(seconds)]) for seconds in (0.3, 0.9)]
        [job.result() for job in jobs]
    assert 1.1 < training.model_cpu() - before < 1.7


def test_model_run_exit_code_and_error_output_are_kept():
    done = training.timed([sys.executable, "-c", "import sys; sys.stderr.write('bad'); sys.exit(3)"])
    assert done.returncode == 3 and done.stderr == "bad"
