# ---------------------------------------------------------------------------
# test_ctle_compression.py : 1 dB compression measurement
# ---------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "check"))
import ctle_compression  # noqa: E402
from ctle_compression import CompressionError, compression_point, read_sweep  # noqa: E402

# tanh(u)/u falls 1 dB below one at u = 0.6125
TANH_1DB = 0.6125


def tanh_sweep(scale, gain=0.5, low=-0.8, high=0.8, step=0.005):
    x = np.arange(low, high + step / 2, step)
    return x, gain * scale * np.tanh(x / scale)


def test_tanh_known_point():
    gain, point, reached = compression_point(*tanh_sweep(0.5))
    assert gain == pytest.approx(0.5, rel=1e-3)
    assert point == pytest.approx(TANH_1DB * 0.5, abs=2e-3)
    assert reached


def test_twice_the_scale_gives_twice_the_point():
    _, small, _ = compression_point(*tanh_sweep(0.3))
    _, large, _ = compression_point(*tanh_sweep(0.6))
    assert large / small == pytest.approx(2.0, rel=0.02)


def test_inverting_stage_gives_the_same_point():
    x, y = tanh_sweep(0.5)
    gain, point, _ = compression_point(x, -y)
    assert gain == pytest.approx(-0.5, rel=1e-3)
    assert point == pytest.approx(TANH_1DB * 0.5, abs=2e-3)


@pytest.mark.parametrize("weak_side", ["positive", "negative"])
def test_worse_side_is_taken_in_both_orders(weak_side):
    x = np.arange(-0.8, 0.8025, 0.005)
    scale = np.where(x > 0, 0.3, 0.6) if weak_side == "positive" else np.where(x > 0, 0.6, 0.3)
    y = 0.5 * scale * np.tanh(x / scale)
    _, point, _ = compression_point(x, y)
    assert point == pytest.approx(TANH_1DB * 0.3, abs=3e-3)


def test_linear_sweep_is_a_lower_bound():
    x = np.arange(-0.8, 0.8025, 0.005)
    gain, point, reached = compression_point(x, 0.7 * x)
    assert not reached and point == pytest.approx(0.8, abs=1e-6)


@pytest.mark.parametrize("case", ["short", "nan", "falling", "one_sided", "flat", "coarse"])
def test_garbled_sweeps_fail(case):
    x, y = tanh_sweep(0.5)
    if case == "short":
        x, y = x[:5], y[:5]
    elif case == "nan":
        y = y.copy()
        y[40] = math.nan
    elif case == "falling":
        x = x[::-1].copy()
    elif case == "one_sided":
        x, y = x[x > 0], y[x > 0]
    elif case == "flat":
        y = np.zeros_like(x)
    elif case == "coarse":
        x, y = tanh_sweep(0.5, step=0.05)
    with pytest.raises(CompressionError):
        compression_point(x, y)


def test_read_sweep(tmp_path):
    path = tmp_path / "code0.txt"
    path.write_text(" -1.0 -0.40 -0.20\n 0.0 0.0 0.0\n 1.0 0.40 0.20\n")
    x, y = read_sweep(path)
    assert list(x) == [-0.4, 0.0, 0.4] and list(y) == [-0.2, 0.0, 0.2]


@pytest.mark.parametrize("text", ["", "1 2\n", "1 2 3 4\n", "1 x 3\n"])
def test_read_sweep_garbled_or_missing(tmp_path, text):
    path = tmp_path / "code0.txt"
    path.write_text(text)
    with pytest.raises(CompressionError):
        read_sweep(path)
    with pytest.raises(CompressionError):
        read_sweep(tmp_path / "none.txt")


def test_deck_sweeps_every_code_about_vtt():
    corner = dict(vcc=2.375, vdd=1.14)
    text = ctle_compression.deck(corner, "header.spice", ["a.spice"])
    assert text.count("wrdata code") == 8
    assert "vcm cm 0 2.0250" in text
    assert "alter vb2 dc=1.14" in text and "v(xfront.mid_p)" in text


@pytest.mark.parametrize("low, high", [(0.35, 0.6), (0.6, 0.35)])
def test_report_fails_on_the_lowest_point_in_either_order(low, high, capsys):
    table = {0: (0.5, low, True), 5: (0.55, high, False)}
    assert ctle_compression.report("slow_cold", table) is True
    text = capsys.readouterr().out
    assert "ctle1_p1db_slow_cold_min = 0.350" in text
    assert "FAIL slow_cold" in text


def test_report_passes_above_the_limit(capsys):
    table = {code: (0.5, 0.45 + 0.01 * code, True) for code in range(8)}
    assert ctle_compression.report("fast_cold", table) is False
    text = capsys.readouterr().out
    assert "ctle1_p1db_fast_cold_min = 0.450" in text
    assert "FAIL" not in text
