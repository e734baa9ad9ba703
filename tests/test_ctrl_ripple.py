# ---------------------------------------------------------------------------
# test_ctrl_ripple.py : detector pulses and ctrl ripple measurement
# ---------------------------------------------------------------------------
import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "check"))

import ctrl_ripple  # noqa: E402
from ctrl_ripple import RippleError  # noqa: E402

UI = 62.5e-12


def test_pulses_follow_the_transitions():
    prop, ref = ctrl_ripple.hogge_pulses([0, 1, 1, 0, 0, 0, 1], 1e-9)
    assert prop == [pytest.approx((1e-9 + UI, 1e-9 + 1.5 * UI)), pytest.approx((1e-9 + 3 * UI, 1e-9 + 3.5 * UI)),
                    pytest.approx((1e-9 + 6 * UI, 1e-9 + 6.5 * UI))]
    assert ref[0] == pytest.approx((1e-9 + 1.5 * UI, 1e-9 + 2 * UI))
    assert len(ref) == 3


def test_pulses_of_bad_bits_fail():
    with pytest.raises(RippleError):
        ctrl_ripple.hogge_pulses([1, 1, 1, 1], 0.0)
    with pytest.raises(RippleError):
        ctrl_ripple.hogge_pulses([0, 2, 1], 0.0)


def test_pwl_sides_are_opposite():
    prop, _ = ctrl_ripple.hogge_pulses([0, 1, 0], 1e-9)
    plus = [float(x) for x in ctrl_ripple.pulse_pwl(prop, +1).split()]
    minus = [float(x) for x in ctrl_ripple.pulse_pwl(prop, -1).split()]
    assert plus[1] == pytest.approx(-0.0625) and minus[1] == pytest.approx(0.0625)
    assert max(plus[1::2]) == pytest.approx(0.0625)
    assert plus[0::2] == minus[0::2]


def test_ripple_of_a_known_wave():
    # 10 mVpp triangle at 1 GHz on a 2 mV/ns drift
    t = np.arange(20001) * 1e-12
    triangle = 0.01 * (2 * np.abs((t * 1e9) % 1 - 0.5) - 0.5)
    found = ctrl_ripple.ripple(t, 0.6 + 2e6 * t + triangle, 2e-9, kvco=2e9)
    assert found["ripple_mv_pp"] == pytest.approx(10.0, rel=0.03)
    assert found["drift_mv_per_ns"] == pytest.approx(2.0, rel=0.03)
    # the integral of a 5 mV-peak triangle over its half period, at 2 GHz/V
    assert found["phase_ps_pp"] == pytest.approx(2e9 * 0.005 * 0.25e-9 * UI * 1e12, rel=0.1)
    falling = ctrl_ripple.ripple(t, 0.6 - 2e6 * t - triangle, 2e-9, kvco=2e9)
    assert falling["ripple_mv_pp"] == pytest.approx(10.0, rel=0.03)
    assert falling["drift_mv_per_ns"] == pytest.approx(-2.0, rel=0.03)


def test_ripple_of_bad_input_fails(tmp_path):
    t = np.arange(100) * 1e-12
    with pytest.raises(RippleError):
        ctrl_ripple.ripple(t, np.zeros(100), 1e-9, 2e9)
    with pytest.raises(RippleError):
        ctrl_ripple.ripple(t, np.full(100, math.nan), 0.0, 2e9)
    with pytest.raises(RippleError):
        ctrl_ripple.read_ripple(tmp_path / "missing.txt")
    path = tmp_path / "ripple.txt"
    path.write_text("0 0.6\n1e-12 garbled\n")
    with pytest.raises(RippleError):
        ctrl_ripple.read_ripple(path)


def test_deck_holds_the_loop_parts():
    text = ctrl_ripple.deck("h.spice", "c.spice", 2.5, 1.2, [0, 1, 0, 0, 1, 1, 0], 5, 0.95)
    for part in ("vtoi", "loop_filter", "vco_core", "v(xfilter.zero)=0.95", "vpden pd_en 0 1.2",
                 "vband0 band0 0 1.2", "vband1 band1 0 0"):
        assert part in text
