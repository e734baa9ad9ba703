# ---------------------------------------------------------------------------
# test_sig_det.py : signal detector measurement and margins
# ---------------------------------------------------------------------------
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import lane  # noqa: E402
import sig_det  # noqa: E402
import spice  # noqa: E402
from sig_det import SigDetError  # noqa: E402

UI = spice.UI
STEP = UI / 16


# ---------------------------------------------------------------------------
# Synthetic ramps
# ---------------------------------------------------------------------------
def nrz(t, bits):
    """+1 or -1 per bit with straight 20 ps edges."""
    index = np.minimum((t // UI).astype(int), len(bits) - 1)
    level = np.where(np.array(bits)[index] > 0, 1.0, -1.0)
    previous = np.where(np.array(bits)[np.maximum(index - 1, 0)] > 0, 1.0, -1.0)
    into = (t - index * UI) / 20e-12
    return np.where(into < 1.0, previous + (level - previous) * np.clip(into, 0, 1), level)


def ramp_case(assert_ppd=0.044, deassert_ppd=0.027, low=0.01, high=0.08):
    """Ramp up then down, with sd switched where the envelope crosses the given levels."""
    start, top, end = 4e-9, 64e-9, 128e-9
    t = np.arange(0.0, end + 2e-9, STEP)
    rise = low + (high - low) * (t - start) / (top - start)
    fall = high - (high - low) * (t - top) / (end - top)
    ppd = np.where(t < start, low, np.where(t < top, rise, np.where(t < end, fall, low)))
    v = ppd / 2 * nrz(t, spice.prbs7(len(t) // 16 + 2))
    on_at = start + (assert_ppd - low) / (high - low) * (top - start)
    off_at = top + (high - deassert_ppd) / (high - low) * (end - top)
    sd = np.where((t >= on_at) & (t < off_at), 1.2, 0.0)
    return t, v, sd, (start, top, end)


# ---------------------------------------------------------------------------
# Envelope and thresholds
# ---------------------------------------------------------------------------
def test_envelope_follows_a_known_ramp():
    t = np.arange(0.0, 400 * UI, STEP)
    ppd = 0.02 + 0.05 * t / t[-1]
    v = ppd / 2 * nrz(t, spice.prbs7(420))
    when = 200 * UI
    expected = 0.02 + 0.05 * when / t[-1]
    assert sig_det.envelope_at(t, v, UI, when) == pytest.approx(expected, rel=0.02)


def test_thresholds_of_a_known_ramp():
    t, v, sd, (start, top, end) = ramp_case(0.044, 0.027)
    found = sig_det.thresholds(t, v, sd, 1.2, UI, start, top, end)
    assert found["assert_v"] == pytest.approx(0.044, rel=0.03)
    assert found["deassert_v"] == pytest.approx(0.027, rel=0.03)


def test_thresholds_keep_assert_and_deassert_apart():
    t, v, sd, (start, top, end) = ramp_case(0.060, 0.020)
    found = sig_det.thresholds(t, v, sd, 1.2, UI, start, top, end)
    assert found["assert_v"] == pytest.approx(0.060, rel=0.03)
    assert found["deassert_v"] == pytest.approx(0.020, rel=0.05)


def test_deassert_above_assert_fails():
    t, v, sd, (start, top, end) = ramp_case(0.030, 0.050)
    with pytest.raises(SigDetError, match="not below"):
        sig_det.thresholds(t, v, sd, 1.2, UI, start, top, end)


def test_sd_asserted_with_no_input_fails():
    t, v, sd, (start, top, end) = ramp_case()
    sd[t < start] = 1.2
    with pytest.raises(SigDetError, match="no input"):
        sig_det.thresholds(t, v, sd, 1.2, UI, start, top, end)


def test_chatter_fails():
    t, v, sd, (start, top, end) = ramp_case()
    sd[(t > 80e-9) & (t < 81e-9)] = 0.0
    with pytest.raises(SigDetError, match="once each"):
        sig_det.thresholds(t, v, sd, 1.2, UI, start, top, end)


def test_sd_that_never_asserts_fails():
    t, v, sd, (start, top, end) = ramp_case()
    with pytest.raises(SigDetError, match="once each"):
        sig_det.thresholds(t, v, np.zeros_like(sd), 1.2, UI, start, top, end)


def test_swapped_edges_fail():
    t, v, sd, (start, top, end) = ramp_case()
    with pytest.raises(SigDetError):
        sig_det.thresholds(t, v, 1.2 - sd, 1.2, UI, start, top, end)


def test_garbled_waveform_fails():
    t, v, sd, (start, top, end) = ramp_case()
    v[len(v) // 3] = np.nan
    with pytest.raises(SigDetError, match="non-finite"):
        sig_det.thresholds(t, v, sd, 1.2, UI, start, top, end)


# ---------------------------------------------------------------------------
# Input capacitance line
# ---------------------------------------------------------------------------
def test_capacitance_is_read(tmp_path):
    log = tmp_path / "sig_det.log"
    log.write_text("Doing analysis at TEMP = 25\ncin = 1.25e-14\n")
    assert sig_det.read_capacitance(log) == pytest.approx(12.5e-15)


@pytest.mark.parametrize("text", ["", "cin = nan\n", "cin = -3e-15\n", "cin = 1e-14\ncin = 2e-14\n",
                                  "cin = twelve\n"])
def test_bad_capacitance_fails(tmp_path, text):
    log = tmp_path / "sig_det.log"
    log.write_text(text)
    with pytest.raises(SigDetError):
        sig_det.read_capacitance(log)


def test_missing_log_fails(tmp_path):
    with pytest.raises(SigDetError, match="missing"):
        sig_det.read_capacitance(tmp_path / "sig_det.log")


# ---------------------------------------------------------------------------
# Noise bound and data swing
# ---------------------------------------------------------------------------
def flat(gain):
    """A stage whose zero cancels its first pole and whose second pole lies far out: |H| = gain."""
    return {"gain": gain, "fz_hz": 1e9, "fp1_hz": 1e9, "fp2_hz": 1e18}


def test_noise_of_a_flat_stage():
    # white noise of 0.5 mV in the band to half the bit rate is 2 mV a sample at 16 steps a UI
    assert sig_det.model_noise_rms(flat(1.5), 0.5e-3, UI, 16) == pytest.approx(2e-3 * 1.5 ** 2, rel=1e-3)


def test_noise_follows_the_peaking():
    peaked = {"gain": 0.5, "fz_hz": 1.5e9, "fp1_hz": 4e9, "fp2_hz": 50e9}
    assert sig_det.model_noise_rms(peaked, 0.5e-3, UI, 16) > sig_det.model_noise_rms(flat(0.5), 0.5e-3, UI, 16)


@pytest.mark.parametrize("order", [(0.5, 1.2), (1.2, 0.5)])
def test_noise_bound_takes_the_worst_code(order):
    stages = {code: flat(gain) for code, gain in enumerate(order)}
    bound, code = sig_det.noise_bound(stages, 0.5e-3, 0.3e-3, UI, 16)
    expected = 2 * (7 * 2e-3 * 1.2 ** 2 + 0.3e-3 * 1.2 ** 2)
    assert bound == pytest.approx(expected, rel=1e-3)
    assert code == order.index(1.2)


def test_noise_bound_counts_the_offset_either_sign():
    stages = {0: flat(1.0)}
    assert sig_det.noise_bound(stages, 0.0, -0.3e-3, UI, 16)[0] == pytest.approx(0.6e-3)


def test_bad_stage_fails():
    with pytest.raises(SigDetError):
        sig_det.model_noise_rms({"gain": 1.0, "fz_hz": 1e9, "fp1_hz": float("nan"), "fp2_hz": 1e10},
                                0.5e-3, UI, 16)
    with pytest.raises(SigDetError):
        sig_det.noise_bound({}, 0.5e-3, 0.0, UI, 16)


@pytest.mark.parametrize("small_first", [True, False])
def test_swing_takes_the_smallest_window(small_first):
    t = np.arange(0.0, 300 * UI, STEP)
    bits = spice.prbs7(310)
    ppd = np.full_like(t, 0.2)
    quiet = (t < 150 * UI) if small_first else (t >= 150 * UI)
    ppd[quiet] = 0.1
    v = ppd / 2 * nrz(t, bits)
    swing = sig_det.window_swing(t, v, UI, 10 * UI, 280)
    assert swing == pytest.approx(0.1, rel=0.02)


def test_swing_needs_a_whole_window():
    t = np.arange(0.0, 300 * UI, STEP)
    v = 0.05 * nrz(t, spice.prbs7(310))
    with pytest.raises(SigDetError, match="shorter"):
        sig_det.window_swing(t, v, UI, 0.0, 100)
    with pytest.raises(SigDetError, match="outside"):
        sig_det.window_swing(t, v, UI, 200 * UI, 200)


def test_steps_per_ui_are_read(tmp_path):
    assert sig_det.model_steps_per_ui() == 16
    bad = tmp_path / "lane_params.sv"
    bad.write_text("package lane_params; endpackage\n")
    with pytest.raises(SigDetError):
        sig_det.model_steps_per_ui(bad)


# ---------------------------------------------------------------------------
# Deck and the lane's sd check
# ---------------------------------------------------------------------------
def test_deck_drives_the_cell_through_the_ctle_load(tmp_path):
    text = sig_det.deck(tmp_path / "header.spice", tmp_path / "cells.spice")
    assert "xdut pin_p pin_n sd qbias vcc_det vdd_det 0 sig_det" in text
    assert f"rsrcp srcp_ac in_p {sig_det.SOURCE_R:g}" in text
    assert "rusage all" in text and "set num_threads=1" in text


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(SigDetError, match="missing"):
        sig_det.measure_detector(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 2.5, 1.2)


def test_sd_held_over_the_window():
    t = np.linspace(0.0, 10e-9, 1001)
    sd = np.full_like(t, 1.2)
    assert lane.sd_held(t, sd, 0.6, 2e-9, 8e-9) == 1
    sd[500] = 0.3
    assert lane.sd_held(t, sd, 0.6, 2e-9, 8e-9) == 0
    with pytest.raises(lane.BenchError):
        lane.sd_held(t, sd, 0.6, 2e-9, 12e-9)
