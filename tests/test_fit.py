# ---------------------------------------------------------------------------
# test_fit.py : pole-zero, tanh and line fits on known answers
# ---------------------------------------------------------------------------
import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench"))

import fit  # noqa: E402
from fit import FitError  # noqa: E402

FREQUENCY = np.logspace(7, math.log10(30e9), 161)


# ---------------------------------------------------------------------------
# Pole-zero
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("gain, fz, fp1, fp2", [
    (1.20, 1.5e9, 6.0e9, 25e9),     # strong peaking
    (0.80, 3.0e9, 3.2e9, 40e9),     # nearly flat
    (2.00, 0.5e9, 9.0e9, 12e9),     # two close poles
])
def test_known_biquad_comes_back(gain, fz, fp1, fp2):
    found = fit.pole_zero(FREQUENCY, fit.pole_zero_response(FREQUENCY, gain, fz, fp1, fp2))
    assert found["gain"] == pytest.approx(gain, rel=0.01)
    assert found["fz_hz"] == pytest.approx(fz, rel=0.01)
    assert found["fp1_hz"] == pytest.approx(fp1, rel=0.01)
    assert found["fp2_hz"] == pytest.approx(fp2, rel=0.01)


def test_biquad_from_magnitude_alone():
    magnitude = np.abs(fit.pole_zero_response(FREQUENCY, 1.2, 1.5e9, 6e9, 25e9))
    found = fit.pole_zero(FREQUENCY, magnitude)
    assert found["fz_hz"] == pytest.approx(1.5e9, rel=0.01)
    assert found["fp2_hz"] == pytest.approx(25e9, rel=0.01)


def test_biquad_tells_zero_from_pole():
    # the same corners with zero and first pole swapped give a falling response
    rising = fit.pole_zero(FREQUENCY, fit.pole_zero_response(FREQUENCY, 1.0, 1e9, 4e9, 20e9))
    falling = fit.pole_zero(FREQUENCY, fit.pole_zero_response(FREQUENCY, 1.0, 4e9, 1e9, 20e9))
    assert rising["fz_hz"] == pytest.approx(1e9, rel=0.01)
    assert falling["fz_hz"] == pytest.approx(4e9, rel=0.01)


def test_biquad_on_garbled_input_fails():
    response = fit.pole_zero_response(FREQUENCY, 1.0, 1e9, 4e9, 20e9)
    with pytest.raises(FitError):
        fit.pole_zero(FREQUENCY[::-1], response)
    with pytest.raises(FitError):
        fit.pole_zero(FREQUENCY[:-1], response)
    bad = response.copy()
    bad[10] = np.nan
    with pytest.raises(FitError):
        fit.pole_zero(FREQUENCY, bad)
    with pytest.raises(FitError):
        fit.pole_zero([], [])


# ---------------------------------------------------------------------------
# Compression
# ---------------------------------------------------------------------------
def test_known_tanh_comes_back():
    x = np.linspace(-0.8, 0.8, 81)
    found = fit.compression(x, fit.tanh_curve(x, 3.0, 0.35, 0.01, -0.002))
    assert found["gain"] == pytest.approx(3.0, rel=0.01)
    assert found["vlim"] == pytest.approx(0.35, rel=0.01)
    assert found["offset_in"] == pytest.approx(0.01, abs=1e-4)


def test_inverting_tanh_keeps_its_sign():
    x = np.linspace(-0.5, 0.5, 51)
    found = fit.compression(x, fit.tanh_curve(x, -2.0, 0.2))
    assert found["gain"] == pytest.approx(-2.0, rel=0.01)
    assert found["vlim"] == pytest.approx(0.2, rel=0.01)


def test_sweep_order_does_not_matter():
    x = np.linspace(-0.8, 0.8, 81)
    y = fit.tanh_curve(x, 1.5, 0.6)
    assert fit.compression(x[::-1], y[::-1])["vlim"] == pytest.approx(0.6, rel=0.01)


def test_linear_stage_gets_the_ceiling():
    x = np.linspace(-0.1, 0.1, 21)
    found = fit.compression(x, 0.9 * x)
    assert found["gain"] == pytest.approx(0.9, rel=0.01)
    assert found["vlim"] > 10


def test_flat_or_short_sweep_fails():
    x = np.linspace(-0.1, 0.1, 21)
    with pytest.raises(FitError):
        fit.compression(x, np.zeros_like(x))
    with pytest.raises(FitError):
        fit.compression(x[:4], x[:4])


# ---------------------------------------------------------------------------
# Lines
# ---------------------------------------------------------------------------
def test_known_line_comes_back():
    x = np.linspace(0.4, 1.6, 25)
    found = fit.line(x, 2.1e9 * x + 14e9)
    assert found["slope"] == pytest.approx(2.1e9, rel=0.01)
    assert found["intercept"] == pytest.approx(14e9, rel=0.01)


def test_tuning_gain_keeps_to_its_range():
    ctrl = np.linspace(0.0, 2.0, 41)
    freq = np.where(ctrl < 1.0, 15e9 + 2e9 * ctrl, 17e9 + 0.5e9 * (ctrl - 1.0))
    assert fit.tuning_gain(ctrl, freq, 0.0, 1.0) == pytest.approx(2e9, rel=0.01)
    assert fit.tuning_gain(ctrl, freq, 1.0, 2.0) == pytest.approx(0.5e9, rel=0.01)
    with pytest.raises(FitError):
        fit.tuning_gain(ctrl, freq, 3.0, 4.0)


def test_detector_gain_in_amps_per_radian():
    # 1 uA/ps over a 62.5 ps UI is 62.5 uA / (2 pi) per radian
    phase = np.linspace(10.0, 50.0, 41)
    current = 1e-6 * (phase - 30.0)
    found = fit.detector_gain(phase, current, 30.0, 62.5e-12, 8.0)
    assert found["kpd_a_per_rad"] == pytest.approx(62.5e-6 / (2 * math.pi), rel=0.01)
    assert found["points"] == 17


def test_detector_gain_keeps_its_sign():
    phase = np.linspace(10.0, 50.0, 41)
    found = fit.detector_gain(phase, -1e-6 * (phase - 30.0), 30.0, 62.5e-12, 8.0)
    assert found["kpd_a_per_rad"] < 0


def test_detector_gain_wraps_around_the_ui():
    phase = np.linspace(0.0, 62.0, 63)
    distance = (phase - 60.0 + 31.25) % 62.5 - 31.25
    found = fit.detector_gain(phase, 2e-6 * distance, 60.0, 62.5e-12, 5.0)
    assert found["kpd_a_per_rad"] == pytest.approx(2e-6 * 62.5 / (2 * math.pi), rel=0.01)


def test_line_on_garbled_input_fails():
    with pytest.raises(FitError):
        fit.line([1.0, 1.0, 1.0], [1.0, 2.0, 3.0])
    with pytest.raises(FitError):
        fit.line([1.0, 2.0], [1.0])
    with pytest.raises(FitError):
        fit.line(["a", "b"], [1.0, 2.0])
    with pytest.raises(FitError):
        fit.detector_gain([0.0, 50.0], [0.0, 1e-6], 25.0, 62.5e-12, 5.0)
