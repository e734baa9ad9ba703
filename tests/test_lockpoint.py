# ---------------------------------------------------------------------------
# test_lockpoint.py : lock point and window measurement checks
# ---------------------------------------------------------------------------
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import core  # noqa: E402
import lockpoint  # noqa: E402
from lockpoint import MeasureError  # noqa: E402

UI = 62.5e-12
UI_PS = 62.5


def nrz(bits, crossing, ramp=20e-12, step=0.25e-12, swing=0.3):
    """Differential NRZ with each boundary crossing zero at crossing + k UI."""
    t = np.arange(0, (len(bits) + 1) * UI, step)
    v = np.full(t.shape, swing if bits[0] else -swing)
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            centre = crossing + k * UI
            sign = 1 if bits[k] else -1
            inside = np.clip((t - centre) / ramp, -0.5, 0.5)
            region = t >= centre - ramp / 2
            next_change = next((j for j in range(k + 1, len(bits)) if bits[j] != bits[j - 1]), None)
            if next_change is not None:
                region &= t < crossing + next_change * UI - ramp / 2
            v[region] = sign * swing * 2 * inside[region]
    return t, v


# ---------------------------------------------------------------------------
# Crossings
# ---------------------------------------------------------------------------
def test_crossings_pick_the_asked_edge():
    t = np.linspace(0, UI, 2001)
    v = np.sin(2 * np.pi * (t - 10e-12) / UI)
    rising = lockpoint.crossings(t, v, edge=+1)
    falling = lockpoint.crossings(t, v, edge=-1)
    assert rising == pytest.approx([10e-12], abs=0.01e-12)
    assert falling == pytest.approx([41.25e-12], abs=0.01e-12)
    assert len(lockpoint.crossings(t, v)) == 2


def test_mean_crossing_of_known_delay():
    bits = core.prbs7(60)
    for delay in (7.3e-12, 7.3e-12 + 5e-12):
        t, v = nrz(bits, delay)
        assert lockpoint.mean_crossing(t, v, UI) == pytest.approx(delay, abs=0.05e-12)


def test_mean_crossing_across_the_wrap():
    rng = np.random.default_rng(1)
    times = (np.arange(40) * UI + UI - 0.5e-12 + rng.uniform(-1e-12, 1e-12, 40))
    mean = lockpoint.circular_mean(times, UI)
    assert min(abs(mean - (UI - 0.5e-12)), abs(mean + UI - (UI - 0.5e-12))) < 0.3e-12


def test_mean_crossing_rejects_bad_input():
    t = np.linspace(0, 10 * UI, 1000)
    with pytest.raises(MeasureError):
        lockpoint.mean_crossing(t, np.ones_like(t), UI)
    bad = np.sin(2 * np.pi * t / UI)
    bad[500] = np.nan
    with pytest.raises(MeasureError):
        lockpoint.mean_crossing(t, bad, UI)
    with pytest.raises(MeasureError):
        lockpoint.mean_crossing(t[:-1], bad[1:] * 0 + 1, UI)
    with pytest.raises(MeasureError):
        lockpoint.circular_mean(np.linspace(0, UI, 50, endpoint=False), UI)
    with pytest.raises(MeasureError):
        lockpoint.mean_crossing(t, np.sin(2 * np.pi * t / UI), 0.0)


# ---------------------------------------------------------------------------
# XOR offset
# ---------------------------------------------------------------------------
def test_xor_offset_formula():
    assert lockpoint.xor_offset_ps(-0.1, -0.2, 0.3, 0.5, UI_PS) == pytest.approx(20.833, abs=0.01)
    assert lockpoint.xor_offset_ps(-0.2, -0.1, 0.3, 0.5, UI_PS) == pytest.approx(-20.833, abs=0.01)
    assert lockpoint.xor_offset_ps(-0.1, -0.2, 0.6, 0.5, UI_PS) == pytest.approx(10.417, abs=0.01)


def test_xor_offset_from_pulse_trains():
    bits = core.prbs7(127)
    amplitude, step = 0.3, 0.05e-12
    t = np.arange(0, 128 * UI, step)
    prop = np.full(t.shape, -amplitude)
    ref = np.full(t.shape, -amplitude)
    transitions = [k for k in range(1, 127) if bits[k] != bits[k - 1]]
    for k in transitions:
        edge = k * UI
        prop[(t >= edge + 5e-12) & (t < edge + 5e-12 + 35e-12)] = amplitude
        ref[(t >= edge + 40e-12) & (t < edge + 40e-12 + 31.25e-12)] = amplitude
    density = len(transitions) / (t[-1] / UI)
    found = lockpoint.xor_offset_ps(prop.mean(), ref.mean(), amplitude, density, UI_PS)
    assert found == pytest.approx(35 - 31.25, abs=0.05)


@pytest.mark.parametrize("args", [
    (-0.1, -0.2, 0.0, 0.5, UI_PS),
    (-0.1, -0.2, 0.3, 0.0, UI_PS),
    (-0.1, float("nan"), 0.3, 0.5, UI_PS),
    (None, -0.2, 0.3, 0.5, UI_PS),
    (-0.1, -0.2, 0.3, 0.5, -1.0),
])
def test_xor_offset_rejects_bad_input(args):
    with pytest.raises(MeasureError):
        lockpoint.xor_offset_ps(*args)


# ---------------------------------------------------------------------------
# Lock point
# ---------------------------------------------------------------------------
def sawtooth(phase, lock):
    return (phase - lock + UI_PS / 2) % UI_PS - UI_PS / 2


def test_zero_crossing_linear_and_shuffled():
    phases = [30.0, 15.0, 22.0]
    values = [p - 20.0 for p in phases]
    assert lockpoint.zero_crossing(phases, values, UI_PS) == pytest.approx(20.0, abs=1e-9)


def test_zero_crossing_takes_the_stable_slope():
    phases = np.arange(0, UI_PS, 2.5)
    values = sawtooth(phases, 20.0)
    assert lockpoint.zero_crossing(phases, values, UI_PS, slope=+1) == pytest.approx(20.0, abs=1e-6)
    assert lockpoint.zero_crossing(phases, -values, UI_PS, slope=-1) == pytest.approx(20.0, abs=1e-6)
    jump = lockpoint.zero_crossing(phases, values, UI_PS, slope=-1)
    assert abs(jump - (20.0 + UI_PS / 2)) < 2.5


def test_zero_crossing_across_the_wrap():
    phases = [59.0, 1.5]
    values = [sawtooth(p, 61.0) for p in phases]
    assert lockpoint.zero_crossing(phases, values, UI_PS) == pytest.approx(61.0, abs=1e-6)


def test_zero_crossing_prefers_the_closest_pair_in_either_order():
    phases = [10.0, 30.0, 40.0, 41.0]
    values = [-1.0, 1.0, -1.0, 1.0]
    assert lockpoint.zero_crossing(phases, values, UI_PS) == pytest.approx(40.5)
    assert lockpoint.zero_crossing(phases[::-1], values[::-1], UI_PS) == pytest.approx(40.5)


def test_zero_crossing_rejects_bad_input():
    with pytest.raises(MeasureError):
        lockpoint.zero_crossing([10.0, 20.0], [1.0, 2.0], UI_PS)
    with pytest.raises(MeasureError):
        lockpoint.zero_crossing([10.0], [1.0], UI_PS)
    with pytest.raises(MeasureError):
        lockpoint.zero_crossing([10.0, 20.0], [-1.0, float("nan")], UI_PS)
    with pytest.raises(MeasureError):
        lockpoint.zero_crossing([10.0, 20.0], [-1.0, 1.0], UI_PS, slope=0)


# ---------------------------------------------------------------------------
# Flop window
# ---------------------------------------------------------------------------
def test_window_of_a_known_band():
    phases = np.arange(0, UI_PS, 1.0)
    errors = ((phases >= 50) & (phases <= 56)).astype(int) * 3
    found = lockpoint.passing_window(phases, errors, UI_PS)
    assert found["width"] == pytest.approx(55.5)
    assert found["centre"] == pytest.approx(21.75)


def test_window_with_the_band_on_the_wrap():
    phases = np.arange(0, UI_PS, 0.5)
    errors = ((phases >= 60) | (phases <= 2)).astype(int)
    found = lockpoint.passing_window(phases, errors, UI_PS)
    assert found["centre"] == pytest.approx(31.0, abs=0.3)
    assert found["width"] == pytest.approx(57.5, abs=0.6)


def test_window_takes_the_wider_run_in_either_order():
    phases = np.arange(0, UI_PS, 0.5)
    errors = (((phases >= 10) & (phases <= 12)) | ((phases >= 25) & (phases <= 27))).astype(int)
    for order in (slice(None), slice(None, None, -1)):
        found = lockpoint.passing_window(phases[order], errors[order], UI_PS)
        assert found["width"] == pytest.approx(45.0)
        assert found["centre"] == pytest.approx(49.75)


def test_window_rejects_bad_input():
    phases = np.arange(0, UI_PS, 1.0)
    with pytest.raises(MeasureError):
        lockpoint.passing_window(phases, np.zeros_like(phases), UI_PS)
    with pytest.raises(MeasureError):
        lockpoint.passing_window(phases, np.ones_like(phases), UI_PS)
    bad = np.zeros_like(phases)
    bad[3] = np.nan
    with pytest.raises(MeasureError):
        lockpoint.passing_window(phases, bad, UI_PS)
    with pytest.raises(MeasureError):
        lockpoint.passing_window(phases[:2], [0, 1], UI_PS)


# ---------------------------------------------------------------------------
# Core bench helpers
# ---------------------------------------------------------------------------
def test_bench_clock_rises_at_half_ui_plus_delay():
    lines = core.clock_source_lines("ckin_p", "ckin_n", 5e-12)
    plus = next(line for line in lines.splitlines() if line.startswith("vsrc_ckin_p"))
    low, high, start, ramp = (float(x) for x in plus.split("pulse(")[1].split()[:4])
    assert (low, high) == (-core.SWING, 0.0)
    assert start + ramp / 2 == pytest.approx(UI / 2 + 5e-12, abs=1e-15)


def test_data_source_follows_the_bits():
    bits = [1, 1, 0, 1]
    plus = core.data_pwl(bits, +1, 0.0).split()
    minus = core.data_pwl(bits, -1, 0.0).split()
    assert float(plus[1]) == 0.0 and float(minus[1]) == -core.SWING
    edges = [float(x) for x in plus[2::2]]
    assert edges[0] == pytest.approx(2 * UI - core.DATA_RAMP / 2)


def test_flop_errors_pick_the_latency_in_either_order():
    bits = core.prbs7(40)
    index = np.arange(5, 35)
    decided = np.array(bits)[index - 1] == 1
    count, compared, shift = core.errors_for(index, decided, bits)
    assert (count, shift) == (0, 1)
    flipped = decided.copy()
    flipped[7] = ~flipped[7]
    assert core.errors_for(index, flipped, bits)[0] == 1
    assert core.errors_for(index, flipped, bits, shifts=(1, 0, -1))[0] == 1


def test_bench_output_must_be_whole(tmp_path):
    with pytest.raises(core.BenchError):
        core.read_output(tmp_path / "core.txt")
    names = " ".join(["time"] + core.OUTPUTS)
    rows = "\n".join(" ".join(str(0.1 * (i + 1) * (j + 1)) for j in range(7)) for i in range(200))
    (tmp_path / "core.txt").write_text(f"{names}\n{rows}\n")
    assert core.read_output(tmp_path / "core.txt")["q"].size == 200
    (tmp_path / "core.txt").write_text(f"{names}\n{rows}\n1e-9 0.1 garbled 0 0 0 0\n")
    with pytest.raises(core.BenchError):
        core.read_output(tmp_path / "core.txt")
    (tmp_path / "core.txt").write_text(f"time data clock\n{rows}\n")
    with pytest.raises(core.BenchError):
        core.read_output(tmp_path / "core.txt")


def test_bench_fails_without_its_settings(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert core.main() == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_bench_fails_on_a_missing_netlist(monkeypatch, tmp_path, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert core.main() == 1
    assert "missing" in capsys.readouterr().err
