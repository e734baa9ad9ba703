# ---------------------------------------------------------------------------
# test_plots.py : eye fold and lock marks of the datasheet plots
# ---------------------------------------------------------------------------
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "doc" / "plots"))

import measure  # noqa: E402
import plot_eye  # noqa: E402
import plot_lock  # noqa: E402
import training  # noqa: E402
from spice import UI, prbs7  # noqa: E402

AMPLITUDE = 0.10
RAMP_UI   = 0.1
FIRST     = 20
COUNT     = 100


def nrz(bits, delay_ui, amplitude=AMPLITUDE, isi=0.0, jitter_ui=0.0, levels=None):
    """Piecewise-linear NRZ, edge k late by jitter_ui for even k and early for odd k."""
    levels = dict(levels or {})
    signs = [1.0 if bit else -1.0 for bit in bits]
    values = [levels.get(k, amplitude * signs[k] + isi * (signs[k - 1] if k else -1.0)) for k in range(len(bits))]
    edges = [(delay_ui + k + (jitter_ui if k % 2 == 0 else -jitter_ui)) * UI for k in range(len(bits) + 1)]
    edges[0] = delay_ui * UI
    times, volts = [0.0], [values[0]]
    for k, value in enumerate(values):
        for at in (edges[k] + RAMP_UI * UI / 2, edges[k + 1] - RAMP_UI * UI / 2):
            if at > times[-1]:
                times.append(at)
                volts.append(value)
    return np.array(times), np.array(volts)


BITS = [int(bit) for bit in prbs7(160)]


# ---------------------------------------------------------------------------
# Eye fold
# ---------------------------------------------------------------------------
def test_height_without_isi_is_twice_the_amplitude():
    t, v = nrz(BITS, 3)
    eye = plot_eye.fold(t, v, UI, BITS, 3 * UI, FIRST, COUNT)
    assert eye["height"] == pytest.approx(2 * AMPLITUDE, rel=1e-6)
    assert eye["upper"] == pytest.approx(AMPLITUDE) and eye["lower"] == pytest.approx(-AMPLITUDE)
    assert eye["errors"] == 0 and eye["bits"] == COUNT


def test_height_with_isi_is_the_inner_opening():
    t, v = nrz(BITS, 3, isi=0.03)
    eye = plot_eye.fold(t, v, UI, BITS, 3 * UI, FIRST, COUNT)
    assert eye["height"] == pytest.approx(2 * (AMPLITUDE - 0.03), rel=1e-6)


def test_width_follows_the_crossing_spread():
    t, v = nrz(BITS, 3, jitter_ui=0.125)
    eye = plot_eye.fold(t, v, UI, BITS, 3 * UI, FIRST, COUNT)
    assert abs(eye["width_ui"] - 0.75) <= 1 / plot_eye.PHASE_POINTS
    spans = plot_eye.open_spans(eye["offsets"], eye["opening"], UI)
    assert len(spans) == 1
    assert spans[0][0] == pytest.approx(-0.375, abs=1.5 / 64) and spans[0][1] == pytest.approx(0.375, abs=1.5 / 64)


@pytest.mark.parametrize("weak", [FIRST + 5, FIRST + COUNT - 5])
def test_weakest_one_sets_the_top_in_either_order(weak):
    ones = [k for k in range(FIRST, FIRST + COUNT) if BITS[k]]
    strong = ones[-2] if weak < FIRST + COUNT // 2 else ones[1]
    weak = min(ones, key=lambda k: abs(k - weak))
    t, v = nrz(BITS, 3, levels={weak: 0.04, strong: 0.16})
    eye = plot_eye.fold(t, v, UI, BITS, 3 * UI, FIRST, COUNT)
    assert eye["upper"] == pytest.approx(0.04)
    assert eye["height"] == pytest.approx(0.04 + AMPLITUDE, rel=1e-6)


def test_inverted_wave_reads_closed():
    t, v = nrz(BITS, 3)
    eye = plot_eye.fold(t, -v, UI, BITS, 3 * UI, FIRST, COUNT)
    assert eye["height"] < 0.0
    assert eye["errors"] > 0


def test_fold_agrees_with_the_bench_eye():
    t, v = nrz(BITS, 3, isi=0.02, jitter_ui=0.05)
    eye = plot_eye.fold(t, v, UI, BITS, 3 * UI, FIRST, COUNT)
    bench = measure.eye_of_bits(t, v, UI, BITS, 3 * UI, FIRST, COUNT)
    assert eye["height"] == pytest.approx(bench["height"], rel=1e-12)
    assert eye["width_ui"] == bench["width_ui"]


# ---------------------------------------------------------------------------
# Run folder
# ---------------------------------------------------------------------------
ARRIVAL = 6
LATENCY = 35
COMPARED = 152
CODE = 4


def write_run(folder, height_mv=None):
    bits = plot_eye.lane_bits(ARRIVAL)
    first = LATENCY + 16
    t, v = nrz(bits, ARRIVAL)
    width = measure.eye_of_bits(t, v, UI, bits, ARRIVAL * UI, first, COMPARED)["width_ui"]
    model_t, model_v = nrz(bits, ARRIVAL, amplitude=0.09)
    model_width = measure.eye_of_bits(model_t, model_v, UI, bits, ARRIVAL * UI, first, COMPARED)["width_ui"]

    (folder / "lane").mkdir(parents=True)
    lines = ["time ctle"] + [f"{x:.9e} {y:.9e}" for x, y in zip(t, v)]
    (folder / "lane" / "lane.txt").write_text("\n".join(lines) + "\n")
    model = folder / "training" / "model" / f"ctle_code{CODE}"
    model.mkdir(parents=True)
    (model / "bits.txt").write_text("".join(str(bit) for bit in bits) + "\n")
    (model / "ctle.txt").write_text("".join(f"{x:.9e} {y:.9e}\n" for x, y in zip(model_t, model_v)))
    (folder / "header.spice").write_text("* slow_cold\n.temp -20\n")
    (folder / "cells.spice").write_text("* pd_core, extracted by Magic\n.subckt pd_core a b\n.ends\n")
    figures = {
        "boost_code": CODE, "data_arrival_ui": ARRIVAL, "latency_bits": LATENCY, "bits_compared": COMPARED,
        "ctle_arrival_ui": ARRIVAL, "ctle_eye_height_mv": 200.0 if height_mv is None else height_mv,
        "ctle_eye_width_ui": width, "model_eye_height_mv": 180.0, "model_eye_width_ui": model_width,
    }
    (folder / "command.log").write_text("".join(f"{name} = {value:.6g}\n" for name, value in figures.items()))
    return folder


def test_run_folder_gives_both_eyes(tmp_path):
    eyes = plot_eye.lane_eyes(write_run(tmp_path))
    assert eyes["transistors"]["height"] == pytest.approx(0.200, rel=1e-6)
    assert eyes["model"]["height"] == pytest.approx(0.180, rel=1e-6)
    assert eyes["corner"] == "slow_cold" and eyes["code"] == CODE and eyes["count"] == COMPARED
    assert eyes["netlist"].startswith("pd_core extracted")


def test_printed_height_that_differs_fails(tmp_path):
    with pytest.raises(plot_eye.PlotError, match="bench printed"):
        plot_eye.lane_eyes(write_run(tmp_path, height_mv=100.0))


def test_missing_waveform_fails(tmp_path):
    folder = write_run(tmp_path)
    (folder / "lane" / "lane.txt").unlink()
    with pytest.raises(ValueError, match="does not exist"):
        plot_eye.lane_eyes(folder)
    assert plot_eye.main([str(folder), str(tmp_path / "eye.png"), "--run-name", "test"]) == 1
    assert not (tmp_path / "eye.png").exists()


def test_model_bits_that_differ_fail(tmp_path):
    folder = write_run(tmp_path)
    path = folder / "training" / "model" / f"ctle_code{CODE}" / "bits.txt"
    text = path.read_text()
    path.write_text(("0" if text[0] == "1" else "1") + text[1:])
    with pytest.raises(plot_eye.PlotError, match="not the lane bench's PRBS7"):
        plot_eye.lane_eyes(folder)


def test_log_without_a_figure_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("boost_code = 4\n")
    with pytest.raises(plot_eye.PlotError, match="prints no data_arrival_ui"):
        plot_eye.read_figures(log)
    with pytest.raises(plot_eye.PlotError, match="is missing"):
        plot_eye.read_figures(tmp_path / "none.log")


def test_garbled_log_and_bits_fail(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("boost_code = four\n")
    with pytest.raises(plot_eye.PlotError, match="reads 'four'"):
        plot_eye.read_figures(log, ("boost_code",))
    log.write_text("boost_code = 4\nboost_code = 5\n")
    with pytest.raises(plot_eye.PlotError, match="twice"):
        plot_eye.read_figures(log, ("boost_code",))
    bits = tmp_path / "bits.txt"
    bits.write_text("0110x1\n")
    with pytest.raises(plot_eye.PlotError, match="other than"):
        plot_eye.read_bits(bits)


def test_schematic_core_is_named_so(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt pd_core a b\n.ends\n")
    assert plot_eye.describe_netlist(cells) == "all blocks schematic"
    cells.write_text(".subckt sxor a b\n.ends\n")
    with pytest.raises(plot_eye.PlotError, match="no pd_core"):
        plot_eye.describe_netlist(cells)


# ---------------------------------------------------------------------------
# Lock trace
# ---------------------------------------------------------------------------
def lock_trace(schedule, reset_ns=100.0):
    """Rows every 4 ns, each phase held until its end time."""
    states = training.sequencer_states()
    code = {phase: min(number for number, name in states.items() if name == phase)
            for phase in set(states.values())}
    rows, at = [], 0.0
    for phase, until in schedule:
        while at < until:
            at += training.TRACE_ROW_NS
            pd_en = phase in ("pullin", "boost", "qual")
            rows.append([at, 6, 1.0, 4, pd_en, 0.0, 1, code[phase], phase == "band"])
    return np.array(rows, dtype=float)


SCHEDULE = [("start", 200.0), ("band", 1200.0), ("trim", 5200.0), ("pullin", 6200.0), ("boost", 8200.0),
            ("qual", 10200.0)]


def test_lock_time_leaves_out_the_boost_search():
    trace = lock_trace(SCHEDULE)
    figures = {"reset_ns": 100.0, "locked_ns": 10200.0, "end_ns": 10200.0, "lock_cycles": 1000,
               "band": 6, "boost": 4}
    marks = plot_lock.lock_marks(trace, figures, training.sequencer_states())
    assert marks["lock_time_us"] == pytest.approx(8.0, abs=0.01)
    assert marks["boost_us"] == pytest.approx(2.0, abs=0.01)
    assert marks["search_ns"] == pytest.approx(200.0, abs=training.TRACE_ROW_NS)
    assert [phase for phase, _, _ in marks["spans"]] == ["start", "band", "trim", "pullin", "boost", "qual"]


def test_run_that_never_locked_fails():
    trace = lock_trace(SCHEDULE)
    figures = {"reset_ns": 100.0, "end_ns": 10200.0, "band": 6, "boost": 4}
    with pytest.raises(plot_lock.PlotError, match="never locked"):
        plot_lock.lock_marks(trace, figures, training.sequencer_states())


def test_restarted_search_gives_no_lock_time():
    trace = lock_trace([("start", 200.0), ("band", 1200.0), ("trim", 3200.0), ("band", 4200.0),
                        ("trim", 5200.0), ("pullin", 6200.0), ("boost", 8200.0), ("qual", 10200.0)])
    figures = {"reset_ns": 100.0, "locked_ns": 10200.0, "end_ns": 10200.0, "lock_cycles": 1000,
               "band": 6, "boost": 4}
    with pytest.raises(plot_lock.PlotError, match="restarted"):
        plot_lock.lock_marks(trace, figures, training.sequencer_states())


def test_unknown_state_fails():
    trace = lock_trace(SCHEDULE)
    trace[100, 7] = 15
    with pytest.raises(plot_lock.PlotError, match="state 15"):
        plot_lock.phase_spans(trace, training.sequencer_states(), 100.0)


def test_missing_log_fails(tmp_path):
    folder = tmp_path / "lock_long_low"
    folder.mkdir()
    (folder / "trace.txt").write_text("4.0 0 0.08 0 0 nan 0 0 0\n8.0 0 0.08 0 0 nan 0 0 0\n")
    with pytest.raises(plot_lock.PlotError, match="is missing"):
        plot_lock.read_run(folder)
    (folder / "lock_long_low.log").write_text("reset_ns = 104.0\nend_ns = 8.0\nband = 6\n")
    with pytest.raises(plot_lock.PlotError, match="prints no boost"):
        plot_lock.read_run(folder)
