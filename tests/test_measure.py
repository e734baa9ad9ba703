# ------------------------------------------------------------------------
# test_measure.py : known-answer tests of the lane measurements
# ------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import measure  # noqa: E402

UI = 62.5e-12
PS = 1e-12


# ------------------------------------------------------------------------
# Signal sources
# ------------------------------------------------------------------------
def stepped(levels, ui, rise, delay=0.0, shifts=None):
    """Level per UI with linear ramps of width rise centred on each boundary."""
    times, values = [0.0], [levels[0]]
    for index in range(1, len(levels)):
        centre = delay + index * ui + (shifts[index] if shifts is not None else 0.0)
        times += [centre - 0.5 * rise, centre + 0.5 * rise]
        values += [levels[index - 1], levels[index]]
    times.append(delay + (len(levels) + 1) * ui)
    values.append(levels[-1])
    return np.array(times), np.array(values)


def smooth(levels, ui, delay=0.0, steps=32):
    """Raised-cosine transitions one UI long, so the eye peaks at mid-UI."""
    grid = np.arange(0.0, (len(levels) + 1) * ui, ui / steps) + delay
    grid = np.concatenate(([0.0], grid[grid > 0.0]))
    values = np.empty_like(grid)
    for point, time in enumerate(grid):
        position = (time - delay) / ui
        index = int(np.clip(np.floor(position), 0, len(levels) - 1))
        fraction = position - index
        current = levels[index]
        if fraction < 0.5 and index > 0:
            previous = levels[index - 1]
            weight = 0.5 + 0.5 * np.sin(np.pi * fraction)
            values[point] = previous + (current - previous) * weight
        elif fraction >= 0.5 and index < len(levels) - 1:
            following = levels[index + 1]
            weight = 0.5 - 0.5 * np.sin(np.pi * (1.0 - fraction))
            values[point] = following + (current - following) * (1.0 - weight)
        else:
            values[point] = current
    return grid, values


def nrz(bits, ui=UI, rise=0.2 * UI, amplitude=1.0, delay=0.0, shifts=None):
    levels = [amplitude if bit else -amplitude for bit in bits]
    return stepped(levels, ui, rise, delay, shifts)


# ------------------------------------------------------------------------
# read_wrdata
# ------------------------------------------------------------------------
WRDATA = (
    " time              v(a)              v(b)              i(v1)            \n"
    " 0.0000000000e+00  0.0000000000e+00  0.0000000000e+00  0.0000000000e+00 \n"
    " 1.0000000000e-13  1.0000000000e-04  9.9990001000e-09 -9.9990001000e-08 \n"
    " 2.0000000000e-13  2.0000000000e-04  2.9996000500e-08 -1.9997000400e-07 \n"
)


def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return str(path)


def test_read_wrdata_columns(tmp_path):
    data = measure.read_wrdata(write(tmp_path, WRDATA), names=["v(a)", "i(v1)"])
    assert sorted(data) == ["i(v1)", "time", "v(a)", "v(b)"]
    assert np.allclose(data["time"], [0.0, 1e-13, 2e-13], rtol=0, atol=1e-25)
    assert data["v(a)"][2] == pytest.approx(2e-4)
    assert data["i(v1)"][1] == pytest.approx(-9.999e-8)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (WRDATA.splitlines()[0] + "\n", "fewer than two rows"),
    ("\n".join(WRDATA.splitlines()[1:]) + "\n", "not time"),
    (WRDATA + " 3e-13 1 2\n", "3 values"),
    (WRDATA + " 3e-13 1 2 3 4\n", "5 values"),
    (WRDATA.replace("2.0000000000e-04", "2.0e-04x"), "not a number"),
    (WRDATA.replace("9.9990001000e-09", "nan"), "non-finite"),
    (WRDATA + " 2.0000000000e-13 0 0 0\n", "does not increase"),
    (WRDATA + " 1.0000000000e-13 0 0 0\n", "does not increase"),
    (WRDATA.replace("v(b)", "v(a)"), "repeated"),
    (WRDATA.replace("i(v1)", "i(v1) v(c)"), "4 values for 5 columns"),
    (WRDATA.replace(" time ", " 0.0 "), "not time"),
    (WRDATA.replace("v(a)", "1.5"), "header holds a number"),
])
def test_read_wrdata_garbled(tmp_path, text, message):
    with pytest.raises(ValueError, match=message):
        measure.read_wrdata(write(tmp_path, text))


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(ValueError, match="does not exist"):
        measure.read_wrdata(str(tmp_path / "absent.txt"))
    with pytest.raises(ValueError, match="no column 'v\\(c\\)'"):
        measure.read_wrdata(write(tmp_path, WRDATA), names=["v(a)", "v(c)"])


# ------------------------------------------------------------------------
# prbs7
# ------------------------------------------------------------------------
def test_prbs7_sequence():
    bits = measure.prbs7(127 * 2 + 5)
    assert "".join(map(str, bits[:28])) == "1111111000000100000110000101"
    assert bits[127:254] == bits[:127]
    assert sum(bits[:127]) == 64
    windows = {tuple(bits[index:index + 7]) for index in range(127)}
    assert len(windows) == 127
    assert all(bits[n] == bits[n - 7] ^ bits[n - 6] for n in range(7, len(bits)))


def test_prbs7_seed_and_length():
    assert measure.prbs7(0) == []
    assert measure.prbs7(7, seed=0b1000000) == [1, 0, 0, 0, 0, 0, 0]
    assert measure.prbs7(7, seed=0b0000001) == [0, 0, 0, 0, 0, 0, 1]
    shifted = measure.prbs7(400, seed=0b0000001)
    assert len(shifted) == 400
    assert "".join(map(str, measure.prbs7(127))) in "".join(map(str, shifted))


@pytest.mark.parametrize("n, seed", [(-1, 0x7F), (3.0, 0x7F), ("8", 0x7F),
                                     (8, 0), (8, 128), (8, -1)])
def test_prbs7_bad_input(n, seed):
    with pytest.raises(ValueError):
        measure.prbs7(n, seed)


# ------------------------------------------------------------------------
# crossings and sample
# ------------------------------------------------------------------------
def test_crossings_times_and_directions():
    t = [0.0, 1.0, 2.0, 3.0, 4.0]
    v = [-1.0, 1.0, 1.0, -3.0, -1.0]
    assert np.allclose(measure.crossings(t, v), [[0.5, 1.0], [2.25, -1.0]])
    assert np.allclose(measure.crossings(t, v, 0.5), [[0.75, 1.0], [2.125, -1.0]])
    falling_first = measure.crossings(t, [1.0, -1.0, -1.0, 3.0, 1.0])
    assert np.allclose(falling_first, [[0.5, -1.0], [2.25, 1.0]])


def test_crossings_touching_threshold():
    assert np.allclose(measure.crossings([0, 1, 2], [-1, 0, 1]), [[1.0, 1.0]])
    assert measure.crossings([0, 1, 2], [-1, 0, -1]).shape == (0, 2)
    assert measure.crossings([0, 1], [2, 2]).shape == (0, 2)


@pytest.mark.parametrize("t, v", [
    ([0, 1, 2], [0, 1]),
    ([0, 1, 1], [0, 1, 0]),
    ([0, 2, 1], [0, 1, 0]),
    ([0, 1, 2], [0, np.nan, 1]),
    ([0], [0]),
    ([[0, 1], [2, 3]], [[0, 1], [1, 0]]),
])
def test_crossings_bad_waveform(t, v):
    with pytest.raises(ValueError):
        measure.crossings(t, v)


def test_sample_interpolates():
    values = measure.sample([0.0, 1.0, 2.0], [0.0, 10.0, 0.0], [0.25, 1.5, 2.0])
    assert np.allclose(values, [2.5, 5.0, 0.0])


@pytest.mark.parametrize("times", [[-0.1, 1.0], [1.0, 2.1], [np.nan]])
def test_sample_outside_raises(times):
    with pytest.raises(ValueError):
        measure.sample([0.0, 1.0, 2.0], [0.0, 10.0, 0.0], times)


# ------------------------------------------------------------------------
# mean_crossing_phase
# ------------------------------------------------------------------------
@pytest.mark.parametrize("delay, t_ref, expected", [
    (17 * PS, 0.0, 17 * PS),
    (17 * PS, 5 * PS, 12 * PS),
    (80 * PS, 0.0, 17.5 * PS),
    (50 * PS, 0.0, 50 * PS),
])
def test_mean_crossing_phase_known_delay(delay, t_ref, expected):
    t, v = nrz(measure.prbs7(127), delay=delay)
    phase = measure.mean_crossing_phase(t, v, UI, t_ref)
    assert phase == pytest.approx(expected, abs=0.01 * PS)


@pytest.mark.parametrize("early, late, expected", [
    (-3 * PS, 5 * PS, 1 * PS),
    (-5 * PS, 3 * PS, UI - 1 * PS),
])
def test_mean_crossing_phase_wraps(early, late, expected):
    bits = [index % 2 for index in range(65)]
    shifts = [early if index % 2 else late for index in range(65)]
    t, v = nrz(bits, rise=2 * PS, shifts=shifts)
    phase = measure.mean_crossing_phase(t, v, UI)
    assert 0.0 <= phase < UI
    assert phase == pytest.approx(expected, abs=0.01 * PS)


@pytest.mark.parametrize("direction, expected", [(1, 20 * PS), (-1, 51.25 * PS)])
def test_mean_crossing_phase_of_clock_edges(direction, expected):
    levels = [1.0 if index % 2 else 0.0 for index in range(201)]
    t, v = stepped(levels, 0.5 * UI, 4 * PS, delay=20 * PS - 0.5 * UI)
    phase = measure.mean_crossing_phase(t, v, UI, direction=direction, threshold=0.5)
    assert phase == pytest.approx(expected, abs=0.01 * PS)
    with pytest.raises(ValueError, match="no mean"):
        measure.mean_crossing_phase(t, v, UI, threshold=0.5)
    with pytest.raises(ValueError, match="direction"):
        measure.mean_crossing_phase(t, v, UI, direction=2, threshold=0.5)


def test_mean_crossing_phase_undefined():
    with pytest.raises(ValueError, match="no crossings"):
        measure.mean_crossing_phase([0.0, 1e-9], [0.3, 0.3], UI)
    bits = [index % 2 for index in range(65)]
    shifts = [0.5 * UI if index % 2 else 0.0 for index in range(65)]
    t, v = stepped([1.0 if bit else -1.0 for bit in bits], 2 * UI, 2 * PS, shifts=shifts)
    with pytest.raises(ValueError, match="no mean"):
        measure.mean_crossing_phase(t, v, UI)
    with pytest.raises(ValueError):
        measure.mean_crossing_phase(t, v, -UI)


# ------------------------------------------------------------------------
# branch_bits
# ------------------------------------------------------------------------
PERIOD = 500 * PS
EDGE = 30 * PS
VDD = 1.2


def clock_wave(cycles, first=100 * PS):
    times, values = [0.0], [0.0]
    for cycle in range(cycles):
        rise = first + cycle * PERIOD
        times += [rise - EDGE / 2, rise + EDGE / 2,
                  rise + PERIOD / 2 - EDGE / 2, rise + PERIOD / 2 + EDGE / 2]
        values += [0.0, VDD, VDD, 0.0]
    times.append(first + cycles * PERIOD)
    values.append(0.0)
    return np.array(times), np.array(values)


def branch_wave(bits, delay, t, first=100 * PS):
    levels = [0.0] + [VDD * bit for bit in bits]
    times, values = stepped(levels, PERIOD, 40 * PS, delay=first + delay - PERIOD)
    return np.interp(t, times, values)


def lane_outputs(slots, delays, alternating=False):
    grid = np.arange(0.0, 100 * PS + slots * PERIOD, 1 * PS)
    clock_t, clock_v = clock_wave(slots)
    clock = np.interp(grid, clock_t, clock_v)
    pattern = measure.prbs7(8 * slots + 8)
    data = [[slot % 2 if alternating else pattern[8 * slot + index] for slot in range(slots)]
            for index in range(8)]
    branches = [branch_wave(data[index], delays[index], grid) for index in range(8)]
    return grid, clock, branches, data


def test_branch_bits_recovers_data():
    grid, clock, branches, data = lane_outputs(12, [120 * PS] * 8)
    instants = measure.branch_sample_times(grid, clock, branches, VDD / 2)
    expected = 100 * PS + np.arange(12) * PERIOD + 370 * PS
    assert np.allclose(instants, expected[expected <= grid[-1]], atol=0.6 * PS)
    bits = measure.branch_bits(grid, clock, branches, VDD / 2)
    assert bits == [row[:len(instants)] for row in data]


def test_branch_bits_median_not_mean():
    delays = [120 * PS] * 6 + [200 * PS] * 2
    grid, clock, branches, data = lane_outputs(12, delays)
    instants = measure.branch_sample_times(grid, clock, branches, VDD / 2)
    assert instants[0] == pytest.approx(100 * PS + 370 * PS, abs=0.6 * PS)


@pytest.mark.parametrize("before, after, offset", [
    (5, 3, 235 * PS),
    (3, 5, 265 * PS),
    (4, 4, 250 * PS),
])
def test_branch_bits_transitions_across_edge(before, after, offset):
    delays = [-15 * PS] * before + [15 * PS] * after
    grid, clock, branches, data = lane_outputs(12, delays, alternating=True)
    instants = measure.branch_sample_times(grid, clock, branches, VDD / 2)
    assert instants[0] == pytest.approx(100 * PS + offset, abs=0.6 * PS)


def test_branch_bits_uses_rising_edges_only():
    grid = np.arange(0.0, 300 * PS + 6 * PERIOD, 1 * PS)
    levels = [VDD if index % 2 == 0 else 0.0 for index in range(14)]
    clock_t, clock_v = stepped(levels, PERIOD / 2, EDGE, delay=50 * PS - PERIOD / 2)
    clock = np.interp(grid, clock_t, clock_v)
    pattern = measure.prbs7(48)
    branches = [branch_wave(pattern[index::8], 120 * PS, grid, first=300 * PS)
                for index in range(8)]
    instants = measure.branch_sample_times(grid, clock, branches, VDD / 2)
    assert len(instants) == 6
    assert np.allclose(instants, 670 * PS + np.arange(6) * PERIOD, atol=0.6 * PS)
    bits = measure.branch_bits(grid, clock, branches, VDD / 2)
    assert bits == [pattern[index::8] for index in range(8)]


def test_branch_bits_skips_start_up():
    grid, clock, branches, data = lane_outputs(12, [120 * PS] * 8)
    phase = (grid - 100 * PS) % PERIOD
    glitch = (grid < 100 * PS + 3 * PERIOD) & (np.abs(phase - 330 * PS) < 20 * PS)
    glitch &= np.abs(phase - 330 * PS) > 10 * PS
    branches = [np.where(glitch, VDD - branch, branch) for branch in branches]
    start = 100 * PS + 3 * PERIOD
    early = measure.branch_sample_times(grid, clock, branches, VDD / 2)
    assert abs(early[3] - start - 370 * PS) > 50 * PS
    instants = measure.branch_sample_times(grid, clock, branches, VDD / 2, start)
    assert np.allclose(instants, start + 370 * PS + np.arange(9) * PERIOD, atol=0.6 * PS)
    bits = measure.branch_bits(grid, clock, branches, VDD / 2, t_start=start)
    assert bits == [row[3:] for row in data]


def test_branch_bits_clock_too_short():
    grid = np.arange(0.0, 1000 * PS, 1 * PS)
    clock = np.where(grid > 300 * PS, VDD, 0.0)
    branches = [np.zeros_like(grid)] * 8
    with pytest.raises(ValueError, match="1 rising edges"):
        measure.branch_bits(grid, clock, branches, VDD / 2)
    with pytest.raises(ValueError, match="0 rising edges"):
        measure.branch_bits(grid, np.zeros_like(grid), branches, VDD / 2)


def test_branch_bits_bad_branches():
    grid, clock, branches, data = lane_outputs(4, [120 * PS] * 8)
    with pytest.raises(ValueError, match="branch 3"):
        measure.branch_bits(grid, clock, branches[:3] + [branches[3][:-1]], VDD / 2)
    with pytest.raises(ValueError):
        measure.branch_bits(grid, clock, [], VDD / 2)
    with pytest.raises(ValueError):
        measure.branch_bits(grid, clock, {"q0": branches[0]}, VDD / 2)


# ------------------------------------------------------------------------
# compare_stream
# ------------------------------------------------------------------------
SENT = measure.prbs7(400)


def split(stream):
    slots = len(stream) // 8
    return [[stream[8 * slot + index] for slot in range(slots)] for index in range(8)]


def received(latency=5, slots=40):
    return split(SENT[latency:latency + 8 * slots])


def test_compare_clean_stream():
    result = measure.compare_stream(received(), SENT)
    assert result == {"latency": 5, "errors": 0, "compared": 320 - 16,
                      "order": list(range(8)), "lead_in_errors": 0}


def test_compare_latency_crossing_slots():
    result = measure.compare_stream(split(SENT[3:3 + 320]), SENT)
    assert (result["latency"], result["errors"]) == (3, 0)


def test_compare_swapped_outputs():
    branches = received()
    branches[2], branches[5] = branches[5], branches[2]
    result = measure.compare_stream(branches, SENT)
    assert result["latency"] == 5
    differing = sum(branches[2][slot] != branches[5][slot] for slot in range(2, 40))
    assert differing > 0
    assert result["errors"] == 2 * differing


def test_compare_one_flipped_bit():
    branches = received()
    branches[6][20] ^= 1
    result = measure.compare_stream(branches, SENT)
    assert (result["latency"], result["errors"], result["compared"]) == (5, 1, 304)


def test_compare_flip_in_lead_in():
    branches = received()
    branches[1][1] ^= 1
    result = measure.compare_stream(branches, SENT)
    assert (result["latency"], result["errors"], result["lead_in_errors"]) == (5, 0, 1)


def test_compare_missing_output():
    with pytest.raises(ValueError, match="7 branch outputs"):
        measure.compare_stream(received()[:7], SENT)
    with pytest.raises(ValueError, match="9 branch outputs"):
        measure.compare_stream(received() + [received()[0]], SENT)


@pytest.mark.parametrize("latency", [0, 5, 11, 40])
def test_compare_rotation_is_an_error(latency):
    stream = SENT[latency:latency + 8 * 41]
    branches = [[stream[8 * slot + index + (8 if index < 3 else 0)] for slot in range(40)]
                for index in range(8)]
    result = measure.compare_stream(branches, SENT)
    assert result["lead_in_errors"] > 0
    assert result["errors"] > 40


@pytest.mark.parametrize("index, extra", [(0, 3), (7, -1), (3, -5)])
def test_compare_cuts_to_shortest(index, extra):
    branches = received(slots=45)
    branches = [bits[:40] for bits in branches]
    branches[index] = received(slots=45)[index][:40 + extra]
    slots = min(40, 40 + extra)
    result = measure.compare_stream(branches, SENT)
    assert result["compared"] == 8 * slots - 16
    assert result["errors"] == 0


def test_compare_limited_by_sent_length():
    result = measure.compare_stream(received(latency=0), SENT[:100])
    assert (result["latency"], result["compared"], result["errors"]) == (0, 84, 0)


@pytest.mark.parametrize("first, second, latency", [(1, 2, 0), (2, 1, 16)])
def test_compare_picks_fewest_mismatches(first, second, latency):
    head, tail = SENT[:16], SENT[16:80]

    def flipped(count):
        return [bit ^ 1 if index < count else bit for index, bit in enumerate(head)]

    sent = flipped(first) + flipped(second) + tail
    result = measure.compare_stream(split(head + tail), sent)
    assert result["latency"] == latency
    assert result["lead_in_errors"] == 1


@pytest.mark.parametrize("branches, sent, lead_in", [
    ([[0, 1, 2]] * 8, SENT, 16),
    ([[0, 1, 0]] * 7 + [[]], SENT, 16),
    ([[0.5, 1, 0]] * 8, SENT, 16),
    ([["1", "0"]] * 8, SENT, 16),
    ([[0, 1]] * 8, SENT, 16),
    (received(), SENT[:10], 16),
    (received(), SENT[:16], 16),
    (received(), SENT, 0),
    (received(), "0101", 16),
    ({index: bits for index, bits in enumerate(received())}, SENT, 16),
])
def test_compare_bad_input(branches, sent, lead_in):
    with pytest.raises(ValueError):
        measure.compare_stream(branches, sent, lead_in)


# ------------------------------------------------------------------------
# eye
# ------------------------------------------------------------------------
@pytest.mark.parametrize("with_sent", [False, True])
def test_eye_height_with_isi(with_sent):
    bits = measure.prbs7(130)
    levels = [(0.3 if bits[i - 1] else 0.25) if bit else (-0.3 if not bits[i - 1] else -0.1)
              for i, bit in enumerate(bits)]
    t, v = stepped(levels, UI, 0.2 * UI, delay=0.3 * UI)
    result = measure.eye(t, v, UI, 2 * UI, 122 * UI, sent=bits if with_sent else None)
    assert result.get("decision_errors", 0) == 0
    assert result["height"] == pytest.approx(0.35, abs=1e-6)
    assert result["best_phase"] == pytest.approx(0.8 * UI, abs=UI / 64)
    assert result["width_ui"] > 0.85


@pytest.mark.parametrize("weak_one, weak_zero", [(2, 45), (44, 3)])
def test_eye_worst_trace_first_or_last(weak_one, weak_zero):
    levels = [0.3 if index % 2 == 0 else -0.3 for index in range(48)]
    levels[weak_one] = 0.2
    levels[weak_zero] = -0.15
    t, v = stepped(levels, UI, 0.2 * UI)
    result = measure.eye(t, v, UI, 2 * UI, 46 * UI)
    assert result["height"] == pytest.approx(0.35, abs=1e-6)


@pytest.mark.parametrize("with_sent", [False, True])
@pytest.mark.parametrize("delay, best", [(0.2 * UI, 0.7 * UI), (0.7 * UI, 0.2 * UI)])
def test_eye_best_phase(delay, best, with_sent):
    bits = measure.prbs7(70)
    t, v = smooth([0.2 if bit else -0.2 for bit in bits], UI, delay=delay)
    result = measure.eye(t, v, UI, 4 * UI, 64 * UI, sent=bits if with_sent else None)
    assert result["best_phase"] == pytest.approx(best, abs=UI / 64)
    assert result["height"] == pytest.approx(0.4, abs=0.005)


@pytest.mark.parametrize("delay", [0.1 * UI, 0.6 * UI])
def test_eye_settling_best_at_ui_end(delay):
    bits = measure.prbs7(130)
    rise = 0.1 * UI
    times, values = [0.0], [-1.0]
    for index, bit in enumerate(bits):
        sign = 1.0 if bit else -1.0
        start = delay + index * UI
        times += [start + 0.5 * rise, start + UI - 0.5 * rise]
        values += [0.8 * sign, sign]
    result = measure.eye(np.array(times), np.array(values), UI, 4 * UI, 124 * UI, sent=bits)
    expected = (delay + UI - 0.5 * rise) % UI
    assert expected - UI / 32 <= result["best_phase"] <= expected + 1e-15
    assert result["height"] > 1.95
    assert result["width_ui"] >= 62 / 64


def test_eye_sent_moves_best_phase():
    bits = measure.prbs7(70)
    t, v = smooth([0.2 if bit else -0.2 for bit in bits], UI, delay=0.2 * UI)
    grid = np.arange(0.0, t[-1], UI / 256)
    v = np.interp(grid, t, v)
    dipped = bits.index(1, 30)
    centre = (dipped + 0.7) * UI
    v -= 0.25 * np.clip(1.0 - np.abs(grid - centre) / (0.08 * UI), 0.0, None)
    own = measure.eye(grid, v, UI, 4 * UI, 64 * UI)
    assert own["best_phase"] == pytest.approx(0.7 * UI, abs=UI / 64)
    assert own["height"] == pytest.approx(0.25, abs=0.005)
    result = measure.eye(grid, v, UI, 4 * UI, 64 * UI, sent=bits)
    assert result["decision_errors"] == 0
    assert abs(result["best_phase"] - 0.7 * UI) > 0.07 * UI
    assert result["height"] > 0.3
    assert 0.5 < result["width_ui"] < 1.0


def weak_one_run(index=40, level=-0.05):
    bits = measure.prbs7(130)
    levels = [0.2 if bit else -0.2 for bit in bits]
    index = bits.index(1, index)
    levels[index] = level
    return bits, stepped(levels, UI, 0.2 * UI, delay=0.3 * UI)


def test_eye_closed_by_a_one_below_the_threshold():
    bits, (t, v) = weak_one_run()
    result = measure.eye(t, v, UI, 2 * UI, 122 * UI, sent=bits)
    assert result["height"] == pytest.approx(-0.05, abs=1e-6)
    assert result["width_ui"] == 0.0
    assert result["decision_errors"] == 1
    folded = measure.eye_of_bits(t, v, UI, bits, 0.3 * UI, 4, 110)
    assert folded["height"] == pytest.approx(-0.05, abs=1e-6)
    assert folded["width_ui"] == 0.0
    assert folded["decision_errors"] == 1


def test_eye_open_when_the_weak_one_stays_above_the_threshold():
    bits, (t, v) = weak_one_run(level=0.05)
    result = measure.eye_of_bits(t, v, UI, bits, 0.3 * UI, 4, 110)
    assert result["height"] == pytest.approx(0.25, abs=1e-6)
    assert result["decision_errors"] == 0
    assert result["width_ui"] > 0.7


@pytest.mark.parametrize("delay_ui", [0.0, 0.45, -0.45])
def test_eye_of_bits_folds_exactly_the_bits_asked(delay_ui):
    bits = measure.prbs7(200)
    t, v = nrz(bits, amplitude=0.2, delay=(17 + delay_ui) * UI)
    result = measure.eye_of_bits(t, v, UI, bits, 17 * UI, 16, 152)
    assert result["bits"] == 152
    assert result["shift"] == 0
    assert result["height"] == pytest.approx(0.4, abs=1e-6)
    assert result["decision_errors"] == 0


def test_eye_of_bits_bounds_the_alignment():
    bits = measure.prbs7(200)
    t, v = nrz(bits, amplitude=0.2, delay=19 * UI)
    result = measure.eye_of_bits(t, v, UI, bits, 17 * UI, 16, 152)
    assert result["decision_errors"] > 20
    assert result["height"] < 0.0


@pytest.mark.parametrize("first, count", [(0, 100), (16, 1), (16, 190), (16.0, 100)])
def test_eye_of_bits_bad_range(first, count):
    bits = measure.prbs7(200)
    t, v = nrz(bits, amplitude=0.2, delay=17 * UI)
    with pytest.raises(ValueError):
        measure.eye_of_bits(t, v, UI, bits, 17 * UI, first, count)


@pytest.mark.parametrize("jitter, width", [(0.1, 0.8), (0.2, 0.6), (0.05, 0.9)])
def test_eye_width_with_jitter(jitter, width):
    bits = measure.prbs7(130)
    shifts = [jitter * UI * (1 if index % 2 else -1) for index in range(130)]
    t, v = nrz(bits, rise=0.05 * UI, shifts=shifts)
    result = measure.eye(t, v, UI, 2 * UI, 122 * UI)
    assert result["width_ui"] == pytest.approx(width, abs=2 / 64)
    assert result["height"] == pytest.approx(2.0, abs=1e-6)


def test_eye_closed():
    bits = measure.prbs7(130)
    t, v = nrz(bits, amplitude=0.1)
    grid = np.arange(0.0, t[-1], UI / 40)
    noisy = np.interp(grid, t, v) + 0.3 * np.sin(2 * np.pi * 0.37 * grid / UI + 0.5)
    result = measure.eye(grid, noisy, UI, 2 * UI, 122 * UI, sent=bits)
    assert result["height"] <= 0.0
    assert result["width_ui"] == 0.0
    assert result["decision_errors"] > 0


def test_eye_inverted_polarity_is_closed():
    bits = measure.prbs7(130)
    t, v = nrz(bits, amplitude=0.2)
    assert measure.eye(t, v, UI, 2 * UI, 122 * UI, sent=bits)["height"] == pytest.approx(0.4)
    result = measure.eye(t, -v, UI, 2 * UI, 122 * UI, sent=bits)
    assert result["height"] == pytest.approx(-0.2)
    assert result["width_ui"] == 0.0


@pytest.mark.parametrize("sent", [measure.prbs7(50), [0, 1, 2] * 50, "01" * 80, []])
def test_eye_bad_sent(sent):
    t, v = nrz(measure.prbs7(130))
    with pytest.raises(ValueError):
        measure.eye(t, v, UI, 2 * UI, 122 * UI, sent=sent)


@pytest.mark.parametrize("ui, start, stop, points", [
    (UI, 2 * UI, 10.5 * UI, 64),
    (UI, 2 * UI, 2 * UI, 64),
    (UI, 2 * UI, 3 * UI, 64),
    (UI, -UI, 10 * UI, 64),
    (UI, 2 * UI, 200 * UI, 64),
    (-UI, 2 * UI, 10 * UI, 64),
    (UI, 2 * UI, 10 * UI, 4),
    (UI, 2 * UI, 10 * UI, 16.0),
])
def test_eye_bad_window(ui, start, stop, points):
    t, v = nrz(measure.prbs7(20))
    with pytest.raises(ValueError):
        measure.eye(t, v, ui, start, stop, points)


def test_eye_without_transitions():
    t = np.linspace(0.0, 20 * UI, 200)
    with pytest.raises(ValueError, match="no data transition"):
        measure.eye(t, np.full_like(t, 0.2), UI, 2 * UI, 10 * UI)


# ------------------------------------------------------------------------
# xor_offset_ps
# ------------------------------------------------------------------------
def xor_means(bits, extra_steps, steps=64, amplitude=0.25):
    high_prop = np.zeros(len(bits) * steps, dtype=bool)
    high_ref = np.zeros_like(high_prop)
    transitions = 0
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            transitions += 1
            start = index * steps
            high_prop[start:start + steps // 2 + extra_steps] = True
            high_ref[start + steps // 2:start + steps] = True
    prop = np.where(high_prop, amplitude, -amplitude)
    ref = np.where(high_ref, amplitude, -amplitude)
    return prop.mean(), ref.mean(), transitions / len(bits)


@pytest.mark.parametrize("extra_steps", [2, -3])
def test_xor_offset_known_pulse(extra_steps):
    bits = measure.prbs7(127 + 1)
    mean_prop, mean_ref, density = xor_means(bits, extra_steps)
    offset = measure.xor_offset_ps(mean_prop, mean_ref, 0.25, density, 62.5)
    assert offset == pytest.approx(extra_steps * 62.5 / 64, rel=1e-9)


@pytest.mark.parametrize("arguments", [
    (0.1, 0.0, 0.0, 0.5, 62.5),
    (0.1, 0.0, -0.25, 0.5, 62.5),
    (0.1, 0.0, 0.25, 0.0, 62.5),
    (0.1, 0.0, 0.25, 1.5, 62.5),
    (0.1, 0.0, 0.25, 0.5, 0.0),
    (np.nan, 0.0, 0.25, 0.5, 62.5),
    (None, 0.0, 0.25, 0.5, 62.5),
])
def test_xor_offset_bad_input(arguments):
    with pytest.raises(ValueError):
        measure.xor_offset_ps(*arguments)


# ------------------------------------------------------------------------
# energy_pj_per_bit
# ------------------------------------------------------------------------
def supply_currents():
    dense = np.linspace(0.0, 1e-9, 1001)
    t = np.concatenate((dense, [1.000001e-9, 1.5e-9, 2e-9]))
    vcc = np.concatenate((np.full(1001, 0.1), [0.3, 0.3, 0.3]))
    vdd = np.full(t.size, 0.05)
    return t, {"vcc": vcc, "vdd": vdd}


@pytest.mark.parametrize("start, stop, expected", [
    (0.0, 2e-9, 35.0),
    (1.5e-9, 2e-9, 50.625),
    (0.0, 0.5e-9, 19.375),
])
def test_energy_time_weighted(start, stop, expected):
    t, currents = supply_currents()
    energy = measure.energy_pj_per_bit(t, currents, {"vcc": 2.5, "vdd": 1.2},
                                       16e9, start, stop)
    assert energy == pytest.approx(expected, rel=1e-4)


def test_energy_voltage_waveform():
    t, currents = supply_currents()
    volts = {"vcc": np.full(t.size, 2.5), "vdd": 1.2}
    energy = measure.energy_pj_per_bit(t, currents, volts, 16e9, 0.0, 2e-9)
    assert energy == pytest.approx(35.0, rel=1e-4)


@pytest.mark.parametrize("negative", ["vcc", "vdd"])
def test_energy_wrong_sign(negative):
    t, currents = supply_currents()
    currents[negative] = -currents[negative]
    with pytest.raises(ValueError, match=f"supply {negative} draws"):
        measure.energy_pj_per_bit(t, currents, {"vcc": 2.5, "vdd": 1.2}, 16e9, 0.0, 2e-9)


@pytest.mark.parametrize("change", ["missing volts", "extra volts", "empty", "window",
                                    "reversed", "rate", "short current", "nan",
                                    "zero volts"])
def test_energy_bad_input(change):
    t, currents = supply_currents()
    volts = {"vcc": 2.5, "vdd": 1.2}
    start, stop, rate = 0.0, 2e-9, 16e9
    if change == "missing volts":
        del volts["vdd"]
    elif change == "extra volts":
        volts["vbias"] = 1.0
    elif change == "empty":
        currents, volts = {}, {}
    elif change == "window":
        stop = 3e-9
    elif change == "reversed":
        start, stop = stop, start
    elif change == "rate":
        rate = 0.0
    elif change == "short current":
        currents["vdd"] = currents["vdd"][:-1]
    elif change == "nan":
        currents["vcc"][5] = np.nan
    elif change == "zero volts":
        volts["vcc"] = 0.0
    with pytest.raises(ValueError):
        measure.energy_pj_per_bit(t, currents, volts, rate, start, stop)
