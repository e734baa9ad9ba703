# ---------------------------------------------------------------------------
# test_lane.py : lane bench driver, delay and window helpers
# ---------------------------------------------------------------------------
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench"))

import lane  # noqa: E402


def parse_pwl(text):
    values = [float(word) for word in text.split()]
    return np.array(values[0::2]), np.array(values[1::2])


# ---------------------------------------------------------------------------
# Driver
# ---------------------------------------------------------------------------
def test_driver_starts_at_midpoint():
    times, volts = parse_pwl(lane.driver_pwl([1, 1, 0, 1], +1))
    assert times[0] == 0.0 and volts[0] == 0.0
    assert volts[1] == pytest.approx(lane.DRIVER_SWING)
    assert times[1] == pytest.approx(lane.DRIVER_RAMP / 2)


def test_driver_levels_and_edges():
    bits = [1, 0, 0, 1, 0, 1, 1, 1]
    times, volts = parse_pwl(lane.driver_pwl(bits, +1))
    assert np.all(np.diff(times) > 0)
    centres = (np.arange(len(bits)) + 0.5) * lane.UI
    sampled = np.interp(centres, times, volts)
    expected = np.where(np.array(bits) == 1, lane.DRIVER_SWING, -lane.DRIVER_SWING)
    assert np.allclose(sampled, expected)


def test_driver_negative_side_is_inverse():
    bits = [1, 0, 1, 1, 0]
    times_p, volts_p = parse_pwl(lane.driver_pwl(bits, +1))
    times_n, volts_n = parse_pwl(lane.driver_pwl(bits, -1))
    assert np.allclose(times_p, times_n)
    assert np.allclose(volts_p, -volts_n)


def test_driver_edge_rate():
    times, volts = parse_pwl(lane.driver_pwl([0, 1], +1))
    t20 = np.interp(-0.6 * lane.DRIVER_SWING, volts[-2:], times[-2:])
    t80 = np.interp(0.6 * lane.DRIVER_SWING, volts[-2:], times[-2:])
    assert (t80 - t20) == pytest.approx(15e-12, rel=0.02)


# ---------------------------------------------------------------------------
# Delay and windows
# ---------------------------------------------------------------------------
def square_wave(bits, delay_ui, ui=lane.UI, points=16):
    t = np.arange((len(bits) + delay_ui + 2) * points) * ui / points
    index = np.floor(t / ui).astype(int) - delay_ui
    v = np.where((index >= 0) & (index < len(bits)), np.where(np.take(bits, np.clip(index, 0, len(bits) - 1)) == 1, 1.0, -1.0), -1.0)
    return t, v


@pytest.mark.parametrize("delay", [3, 17])
def test_bit_delay_known(delay):
    bits = lane.measure.prbs7(127)
    t, v = square_wave(bits, delay)
    assert lane.bit_delay(t, v, bits, lane.UI) == delay


def test_bit_delay_inverted_fails():
    bits = lane.measure.prbs7(127)
    t, v = square_wave(bits, 5)
    with pytest.raises(ValueError):
        lane.bit_delay(t, -v, bits, lane.UI)


def test_bit_delay_empty_fails():
    with pytest.raises(ValueError):
        lane.bit_delay([0.0], [0.0], [1, 0, 1], lane.UI)


def test_window_mean():
    t = np.linspace(0, 1e-9, 1001)
    v = np.where(t < 0.5e-9, 1.0, 3.0)
    assert lane.window_mean(t, v, 0.6e-9, 0.9e-9) == pytest.approx(3.0)
    assert lane.window_mean(t, v, 0.0, 1e-9) == pytest.approx(2.0, abs=0.01)
    with pytest.raises(ValueError):
        lane.window_mean(t, v, 0.5e-9, 1.2e-9)
    with pytest.raises(ValueError):
        lane.window_mean(t, v, 0.6e-9, 0.5e-9)


def test_missing_settings_fail(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(lane.BenchError):
        lane.corner_inputs()
