# ---------------------------------------------------------------------------
# test_xor_delay.py : XOR input-to-output delay checks
# ---------------------------------------------------------------------------
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import core  # noqa: E402
import xor_delay  # noqa: E402
from spice import prbs7  # noqa: E402
from xor_delay import DelayError  # noqa: E402

UI = 62.5e-12
STEP = 0.1e-12
LEVEL = 0.5
IN_RAMP = 10e-12
OUT_RAMP = 3e-12

# Known delays by input and its edge direction: A 4.5 ps and B 6.5 ps on average
DELAYS = {("a", +1): 4.0e-12, ("a", -1): 5.0e-12, ("b", +1): 6.0e-12, ("b", -1): 7.0e-12}


def toggles(bits, first):
    """Times where a bit stream changes, its boundaries at first + k UI."""
    return [first + k * UI for k in range(1, len(bits)) if bits[k] != bits[k - 1]]


def wave(t, times, ramp, start=-1):
    """Differential wave toggling at each time, crossing zero exactly there."""
    v = np.full(t.shape, start * LEVEL)
    state = start
    for time in times:
        v += -2 * state * LEVEL * np.clip((t - time) / ramp + 0.5, 0.0, 1.0)
        state = -state
    return v


def synthetic(a_times, b_times, bits=80, extra_out=()):
    """A, B and an XOR output that follows each input after its known delay."""
    t = np.arange(0.0, (bits + 1) * UI, STEP)
    events = sorted([(time, "a") for time in a_times] + [(time, "b") for time in b_times])
    a_state = b_state = -1
    out_times = []
    for time, name in events:
        if name == "a":
            a_state = -a_state
            direction = a_state
        else:
            b_state = -b_state
            direction = b_state
        out_times.append(time + DELAYS[(name, direction)])
    out_times = sorted(out_times + list(extra_out))
    return t, wave(t, a_times, IN_RAMP), wave(t, b_times, IN_RAMP), wave(t, out_times, OUT_RAMP, start=-1)


def standard(bits=80):
    a_times = toggles(prbs7(bits), 10e-12)
    b_times = toggles(prbs7(bits, seed=0x35), 10e-12 + UI / 2)
    return a_times, b_times


# ---------------------------------------------------------------------------
# Edges
# ---------------------------------------------------------------------------
def test_edges_of_known_crossings():
    t = np.arange(0.0, 200e-12, STEP)
    v = wave(t, [50e-12, 120e-12], IN_RAMP)
    times, directions = xor_delay.edges(t, v)
    assert times == pytest.approx([50e-12, 120e-12], abs=1e-15)
    assert list(directions) == [+1, -1]


@pytest.mark.parametrize("offset", np.linspace(0.0, 2e-12, 9))
def test_edge_between_sparse_points(offset):
    # ngspice leaves about 2 ps between points on an edge, where a straight
    # line errs by up to 0.015 ps on this shape.
    t = np.arange(-50e-12, 50e-12, 2e-12) + offset
    shape = np.tanh((t - 0.37e-12) / 6e-12)
    times, _ = xor_delay.edges(t, 0.3 * shape + 0.02 * shape ** 2)
    assert times == pytest.approx([0.37e-12], abs=0.005e-12)


def test_ripple_about_zero_is_one_edge():
    t = np.arange(0.0, 100e-12, STEP)
    v = np.interp(t, [0, 40e-12, 42e-12, 44e-12, 46e-12, 60e-12, 100e-12],
                  [-0.5, -0.5, 0.02, -0.02, 0.05, 0.5, 0.5])
    times, directions = xor_delay.edges(t, v)
    assert list(directions) == [+1]
    assert times[0] == pytest.approx(44e-12 + 2e-12 * 0.02 / 0.07, abs=1e-15)


# ---------------------------------------------------------------------------
# Known delays
# ---------------------------------------------------------------------------
def test_known_a_and_b_delays():
    t, a, b, out = synthetic(*standard())
    found = xor_delay.summary(xor_delay.edge_delays(t, a, b, out))
    assert found["a_rise_ps"] == pytest.approx(4.0, abs=0.01)
    assert found["a_fall_ps"] == pytest.approx(5.0, abs=0.01)
    assert found["b_rise_ps"] == pytest.approx(6.0, abs=0.01)
    assert found["b_fall_ps"] == pytest.approx(7.0, abs=0.01)
    assert found["a_ps"] == pytest.approx(4.5, abs=0.01)
    assert found["b_ps"] == pytest.approx(6.5, abs=0.01)
    assert found["ab_ps"] == pytest.approx(-2.0, abs=0.01)
    assert found["close"] == 0


def test_swapped_inputs_swap_the_delays_and_the_sign():
    t, a, b, out = synthetic(*standard())
    found = xor_delay.summary(xor_delay.edge_delays(t, b, a, out))
    assert found["a_ps"] == pytest.approx(6.5, abs=0.01)
    assert found["b_ps"] == pytest.approx(4.5, abs=0.01)
    assert found["ab_ps"] == pytest.approx(+2.0, abs=0.01)


def test_inverted_input_swaps_its_rising_and_falling_edges():
    t, a, b, out = synthetic(*standard())
    found = xor_delay.summary(xor_delay.edge_delays(t, -a, b, out))
    assert found["a_rise_ps"] == pytest.approx(5.0, abs=0.01)
    assert found["a_fall_ps"] == pytest.approx(4.0, abs=0.01)
    assert found["b_rise_ps"] == pytest.approx(6.0, abs=0.01)
    assert found["a_ps"] == pytest.approx(4.5, abs=0.01)


def test_inverted_output_keeps_the_delays():
    t, a, b, out = synthetic(*standard())
    found = xor_delay.summary(xor_delay.edge_delays(t, a, b, -out))
    assert found["a_rise_ps"] == pytest.approx(4.0, abs=0.01)
    assert found["b_fall_ps"] == pytest.approx(7.0, abs=0.01)


def test_detector_xor_where_b_follows_a():
    # As in prop (ddel, q) and ref (q, half), B repeats A half a UI later, so
    # each input moves the output one way only.
    a_times = toggles(prbs7(60), 10e-12)
    t, a, b, out = synthetic(a_times, [time + UI / 2 for time in a_times], bits=60)
    found = xor_delay.summary(xor_delay.edge_delays(t, a, b, out))
    assert found["a_ps"] == pytest.approx(4.5, abs=0.01)
    assert found["b_ps"] == pytest.approx(6.5, abs=0.01)
    assert found["ab_ps"] == pytest.approx(-2.0, abs=0.01)
    assert found["a_rise_edges"] + found["a_fall_edges"] == len(a_times)


def test_edges_with_both_inputs_close_are_skipped_and_counted():
    a_times, b_times = standard()
    moved = a_times[3::6][:3]
    b_times = sorted(b_times + [time + 3e-12 for time in moved] + [time + 3e-12 + UI / 4 for time in moved])
    t, a, b, out = synthetic(a_times, b_times)
    found = xor_delay.summary(xor_delay.edge_delays(t, a, b, out))
    assert found["close"] == 6
    assert found["a_ps"] == pytest.approx(4.5, abs=0.01)
    assert found["b_ps"] == pytest.approx(6.5, abs=0.01)


def test_runs_pool_their_edges():
    first = xor_delay.edge_delays(*synthetic(*standard(48), bits=48))
    second = xor_delay.edge_delays(*synthetic(*standard(48), bits=48))
    pooled = xor_delay.pool([first, second])
    count = len(first["delays"][("a", "rise")])
    assert len(pooled["delays"][("a", "rise")]) == 2 * count
    assert xor_delay.summary(pooled)["ab_ps"] == pytest.approx(-2.0, abs=0.01)


# ---------------------------------------------------------------------------
# Failures
# ---------------------------------------------------------------------------
def test_too_few_edges_fail():
    t, a, b, out = synthetic(*standard(10), bits=10)
    with pytest.raises(DelayError, match="needed"):
        xor_delay.summary(xor_delay.edge_delays(t, a, b, out))


def test_an_output_edge_with_no_cause_fails():
    a_times, b_times = standard()
    events = sorted(a_times + b_times)
    quiet = next(time for time, following in zip(events, events[1:]) if following - time > 40e-12)
    glitch = (quiet + 25e-12, quiet + 28e-12)
    t, a, b, out = synthetic(a_times, b_times, extra_out=glitch)
    record = xor_delay.edge_delays(t, a, b, out)
    assert record["unexplained"] >= 1
    with pytest.raises(DelayError, match="follow no input"):
        xor_delay.summary(record)


@pytest.mark.parametrize("garble", ["empty", "short", "nan", "shape", "backwards", "flat", "text"])
def test_missing_or_garbled_waveform_fails(garble):
    t, a, b, out = synthetic(*standard())
    if garble == "empty":
        out = np.array([])
    elif garble == "short":
        t, a, b, out = t[:2], a[:2], b[:2], out[:2]
    elif garble == "nan":
        out = out.copy()
        out[len(out) // 2] = np.nan
    elif garble == "shape":
        out = out[:-5]
    elif garble == "backwards":
        t = t[::-1].copy()
    elif garble == "flat":
        out = np.full(t.shape, 1e-4)
    elif garble == "text":
        out = ["x"] * t.size
    with pytest.raises(DelayError):
        xor_delay.edge_delays(t, a, b, out)


def test_pool_of_nothing_fails():
    with pytest.raises(DelayError):
        xor_delay.pool([])


# ---------------------------------------------------------------------------
# Core bench
# ---------------------------------------------------------------------------
def lock_runs():
    t, a, b, out = synthetic(*standard())
    record = xor_delay.edge_delays(t, a, b, out)
    swapped = xor_delay.edge_delays(t, b, a, out)
    return [{"xor_edges": {"prop": record, "ref": swapped}}, {"xor_edges": {"prop": record, "ref": swapped}}]


def test_core_bench_pools_both_xors_over_its_lock_runs():
    found = core.xor_delays(lock_runs())
    assert found["prop"]["ab_ps"] == pytest.approx(-2.0, abs=0.01)
    assert found["ref"]["ab_ps"] == pytest.approx(+2.0, abs=0.01)
    assert found["prop"]["a_rise_edges"] == 2 * len(lock_runs()[0]["xor_edges"]["prop"]["delays"][("a", "rise")])


def test_core_bench_fails_on_a_run_without_xor_edges():
    runs = lock_runs()
    del runs[1]["xor_edges"]["ref"]
    with pytest.raises(core.BenchError, match="sxor"):
        core.xor_delays(runs)


def test_core_bench_probes_only_pd_core_nets(tmp_path):
    (tmp_path / "c.spice").write_text("*\n")
    text = core.deck(tmp_path / "h.spice", tmp_path / "c.spice", prbs7(8), 0.0, UI, UI)
    probes = [line for line in text.splitlines() if line.startswith("let ddel") or line.startswith("let half")]
    assert probes == ["let ddel = v(xcore.ddel_p) - v(xcore.ddel_n)", "let half = v(xcore.half_p) - v(xcore.half_n)"]
    assert "wrdata core.txt " + " ".join(core.OUTPUTS) in text
