# ---------------------------------------------------------------------------
# test_lockpoint.py : lock point and window measurement checks
# ---------------------------------------------------------------------------
import math
import pathlib
import re
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import core  # noqa: E402
import lane  # noqa: E402
import lockpoint  # noqa: E402
import spice  # noqa: E402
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
# Sampling instant from a sliding clock
# ---------------------------------------------------------------------------
FIRST_BIT = 37.3e-12


def slide(aperture, bits, start=0.0, steps=core.SLIDE_STEPS):
    """Edges of the bench's sliding clock and the decisions of an ideal flop sampling at edge - aperture."""
    period = UI * (1 + 1 / (steps + 0.5))
    edges = FIRST_BIT + 6 * UI + start + np.arange(2 * steps + 2) * period
    decided = np.array(bits)[np.floor((edges - FIRST_BIT - aperture) / UI).astype(int)] == 1
    return edges, decided


@pytest.mark.parametrize("aperture_ps", np.linspace(-30.0, 30.0, 13) + 0.37)
@pytest.mark.parametrize("start_ps", [0.0, 21.0, 47.0])
def test_window_centre_of_a_known_flop(aperture_ps, start_ps):
    bits = core.alternating(220)
    edges, decided = slide(aperture_ps * 1e-12, bits, start_ps * 1e-12)
    found = lockpoint.sampling_offset(edges, decided, bits, FIRST_BIT, UI)
    expected = (aperture_ps + UI_PS / 2) % UI_PS
    error = (found["centre"] * 1e12 - expected + UI_PS / 2) % UI_PS - UI_PS / 2
    assert abs(error) < 0.2
    assert found["errors"] == 0


def test_window_centre_with_prbs7_data():
    bits = core.prbs7(220)
    edges, decided = slide(-12.0e-12, bits)
    found = lockpoint.sampling_offset(edges, decided, bits, FIRST_BIT, UI)
    assert found["centre"] * 1e12 == pytest.approx(-12.0 + UI_PS / 2, abs=found["uncertainty"] * 1e12 / 2 + 1e-9)


def test_window_centre_moves_with_the_aperture_in_either_direction():
    bits = core.alternating(220)
    early = lockpoint.sampling_offset(*slide(-20e-12, bits), bits, FIRST_BIT, UI)["centre"]
    late = lockpoint.sampling_offset(*slide(+20e-12, bits), bits, FIRST_BIT, UI)["centre"]
    assert (late - early) * 1e12 == pytest.approx(40.0, abs=0.4)


def threshold_slide(aperture, threshold, bits, ramp=25e-12, delay=0.0):
    """Sliding-clock decisions of a flop that compares linear-ramp data with a threshold.

    threshold is a fraction of the half swing, and falling edges may arrive
    delay later than rising ones.
    """
    edges, _ = slide(aperture, bits)
    decided = []
    for edge in edges:
        t = edge - aperture - FIRST_BIT
        n = int(np.floor(t / UI))
        level = 1.0 if bits[n] else -1.0
        for k, shift in ((n, 0.0), (n + 1, 0.0)):
            if 0 < k < len(bits) and bits[k] != bits[k - 1]:
                start = k * UI + (delay if bits[k - 1] else 0.0) - ramp / 2
                if start <= t < start + ramp:
                    rising = bits[k] == 1
                    fraction = (t - start) / ramp
                    level = (2 * fraction - 1) if rising else (1 - 2 * fraction)
                elif k == n + 1 and t >= start + ramp:
                    level = 1.0 if bits[k] else -1.0
                elif k == n and t < start:
                    level = 1.0 if bits[k - 1] else -1.0
        decided.append(level > threshold)
    return edges, np.array(decided)


@pytest.mark.parametrize("threshold", [0.15, -0.15])
def test_flop_input_offset_leaves_the_window_centre(threshold):
    bits = core.alternating(220)
    edges, decided = threshold_slide(9e-12, threshold, bits)
    with pytest.raises(MeasureError, match="do not follow"):
        lockpoint.sampling_offset(edges, decided, bits, FIRST_BIT, UI, max_skew=0.0)
    found = lockpoint.sampling_offset(edges, decided, bits, FIRST_BIT, UI)
    assert found["errors"] == 0
    assert found["skew"] * 1e12 == pytest.approx(-threshold * 25.0, abs=1.0)
    assert found["centre"] * 1e12 == pytest.approx(9.0 + UI_PS / 2, abs=0.4)


@pytest.mark.parametrize("delay_ps", [3.0, -3.0])
def test_late_falling_data_moves_the_window_centre_by_half(delay_ps):
    for bits in (core.alternating(220), core.prbs7(220)):
        edges, decided = threshold_slide(-6e-12, 0.0, bits, delay=delay_ps * 1e-12)
        found = lockpoint.sampling_offset(edges, decided, bits, FIRST_BIT, UI)
        assert found["errors"] <= 1
        assert found["centre"] * 1e12 == pytest.approx(-6.0 + delay_ps / 2 + UI_PS / 2, abs=0.5)


def test_skew_limit_must_be_sane():
    bits = core.alternating(220)
    edges, decided = slide(0.0, bits)
    for limit in (-1e-12, float("nan"), UI / 2):
        with pytest.raises(MeasureError, match="skew limit"):
            lockpoint.sampling_offset(edges, decided, bits, FIRST_BIT, UI, max_skew=limit)


def test_flipped_decisions_count_as_errors():
    bits = core.alternating(220)
    edges, decided = slide(5e-12, bits)
    decided[40] = ~decided[40]
    found = lockpoint.sampling_offset(edges, decided, bits, FIRST_BIT, UI)
    assert found["errors"] == 1
    assert lockpoint.decision_errors(edges, decided, bits, FIRST_BIT, UI) == 1


def test_fixed_clock_errors_pick_the_latency():
    bits = core.prbs7(80)
    edges = FIRST_BIT + (np.arange(10, 70) + 0.6) * UI
    decided = np.array(bits)[np.arange(9, 69)] == 1
    assert lockpoint.decision_errors(edges, decided, bits, FIRST_BIT, UI) == 0
    decided[7] = ~decided[7]
    assert lockpoint.decision_errors(edges, decided, bits, FIRST_BIT, UI) == 1


def test_sampling_offset_rejects_bad_input():
    bits = core.alternating(220)
    edges, decided = slide(0.0, bits)
    rng = np.random.default_rng(3)
    with pytest.raises(MeasureError):
        lockpoint.sampling_offset(edges, rng.random(edges.size) > 0.5, bits, FIRST_BIT, UI)
    with pytest.raises(MeasureError):
        lockpoint.sampling_offset(edges[:5], decided[:5], bits, FIRST_BIT, UI)
    with pytest.raises(MeasureError):
        lockpoint.sampling_offset(edges, decided.astype(int), bits, FIRST_BIT, UI)
    with pytest.raises(MeasureError):
        lockpoint.sampling_offset(edges[::-1], decided, bits, FIRST_BIT, UI)
    with pytest.raises(MeasureError):
        lockpoint.sampling_offset(edges, decided, bits[:12], FIRST_BIT, UI)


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
    assert edges[0] == pytest.approx(2 * UI - spice.DATA_RAMP / 2)


def test_bench_and_lane_share_one_prbs7():
    assert core.prbs7(127) == spice.prbs7(127) == lane.prbs7(127) == lane.measure.prbs7(127)
    assert "".join(map(str, core.prbs7(14))) == "11111110000001"


def test_deck_loads_the_detector_and_holds_ctrl(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt pd_core a\n.ends\n")
    text = core.deck(tmp_path / "h.spice", cells, [1, 0, 1], 0.0, UI, 1e-9)
    assert "vtoi" in text and "loop_filter" in text
    assert f"rhold hold ctrl {core.HOLD_R:g}" in text
    assert not any(line.split()[0].startswith("v") and "dmx" in line for line in text.splitlines() if line)
    assert "rusage all" in text and "set num_threads=1" in text


def test_deck_starts_every_pd_core_latch_decided(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt pd_core a\n.ends\n")
    text = core.deck(tmp_path / "h.spice", cells, [1, 0, 1], 0.0, UI, 1e-9)
    held = dict(re.findall(r"v\(([\w.]+)\)=\{([^}]*)\}", " ".join(
        line for line in text.splitlines() if line.startswith(".ic"))))
    for node in ("q", "xcore.mid", "xcore.half", "xcore.duml1", "xcore.duml2"):
        assert held[f"{node}_p"] == "vcc"
        assert held[f"{node}_n"] == f"vcc-{core.SWING:g}"


def test_repeated_cells_are_kept_once(tmp_path):
    latch = ".subckt latch a b\nxq1 a b 0 0 npn13G2\n.ends\n"
    cells = tmp_path / "cells.spice"
    cells.write_text("* cells\n" + latch + ".subckt top a\nx1 a a latch\n.ends\n" + latch.upper())
    unique = core.unique_cells(cells, tmp_path)
    text = unique.read_text()
    assert unique != cells
    assert text.lower().count(".subckt latch") == 1 and ".subckt top" in text
    single = tmp_path / "single.spice"
    single.write_text(latch)
    assert core.unique_cells(single, tmp_path) == single


def test_differing_repeated_cells_fail(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt latch a\nr1 a 0 1k\n.ends\n.subckt latch a\nr1 a 0 2k\n.ends\n")
    with pytest.raises(core.BenchError, match="twice"):
        core.unique_cells(cells, tmp_path)


def test_fixed_point_header_drops_only_the_mismatch_sections(tmp_path):
    lines = [".lib /kit/cornerMOShv.lib mos_tt_mismatch", ".lib /kit/cornerHBT.lib hbt_wcs_mismatch",
             ".lib /kit/cornerDIO.lib dio_tt", ".option seed=4", ".temp 25"]
    header = tmp_path / "header.spice"
    header.write_text("\n".join(lines) + "\n")
    nominal = core.nominal_header(header, tmp_path).read_text().splitlines()
    assert nominal == [".lib /kit/cornerMOShv.lib mos_tt", ".lib /kit/cornerHBT.lib hbt_wcs"] + lines[2:]
    plain = tmp_path / "plain.spice"
    plain.write_text("\n".join(nominal) + "\n")
    assert core.nominal_header(plain, tmp_path) == plain


def test_failed_thermal_fixed_point_fails_the_bench(monkeypatch, tmp_path):
    def fail(*args, **kwargs):
        raise core.thermal.ThermalError("temperature rises not settled in 8 steps")

    monkeypatch.setattr(core.thermal, "rises", fail)
    for name in ("h.spice", "c.spice"):
        (tmp_path / name).write_text("*\n")
    with pytest.raises(core.BenchError, match="not settled"):
        core.lock_point(tmp_path / "h.spice", tmp_path / "c.spice", tmp_path / "run")


def test_runs_take_the_rises(monkeypatch, tmp_path):
    seen = {}

    def apply(text, folder, rise):
        seen["rise"] = rise
        return text.replace(".control", ".control\nalter q.xa.q1 dtemp=3.0")

    def run(text, folder, name, outputs=()):
        seen["text"] = text
        raise spice.SpiceError("stop here")

    monkeypatch.setattr(core.thermal, "apply", apply)
    monkeypatch.setattr(core.spice, "run", run)
    with pytest.raises(core.BenchError):
        core.ngspice(".title x\n.control\nrun\n.endc\n.end\n", tmp_path, {"xa": 3.0})
    assert seen["rise"] == {"xa": 3.0}
    assert "alter q.xa.q1 dtemp=3.0" in seen["text"]


def test_bench_output_must_be_whole(tmp_path):
    with pytest.raises(core.BenchError):
        core.read_output(tmp_path / "core.txt")
    names = " ".join(["time"] + core.OUTPUTS)
    width = len(core.OUTPUTS) + 1
    rows = "\n".join(" ".join(str(0.1 * (i + 1) * (j + 1)) for j in range(width)) for i in range(200))
    (tmp_path / "core.txt").write_text(f"{names}\n{rows}\n")
    assert core.read_output(tmp_path / "core.txt")["q"].size == 200
    (tmp_path / "core.txt").write_text(f"{names}\n{rows}\n1e-9 0.1 garbled" + " 0" * (width - 3) + "\n")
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


# ---------------------------------------------------------------------------
# ctrl level of a run
# ---------------------------------------------------------------------------
def test_ctrl_level_defaults_and_reads_the_setting():
    assert core.ctrl_level({}) == core.CTRL_LOCK == 0.6
    assert core.ctrl_level({"REMCDR_CORE_CTRL": ""}) == core.CTRL_LOCK
    assert core.ctrl_level({"REMCDR_CORE_CTRL": " 0.452 "}) == pytest.approx(0.452)
    assert core.ctrl_level({"REMCDR_CORE_CTRL": "1.638"}) == pytest.approx(1.638)


@pytest.mark.parametrize("text", ["0.6V", "low", "nan", "inf", "-0.3", "0", "2.5", "6e2"])
def test_ctrl_level_rejects_a_bad_setting(text):
    with pytest.raises(core.BenchError, match="REMCDR_CORE_CTRL"):
        core.ctrl_level({"REMCDR_CORE_CTRL": text})


def test_bad_ctrl_setting_fails_the_bench(monkeypatch, tmp_path, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.setenv("REMCDR_CORE_CTRL", "0,45")
    monkeypatch.setattr(core, "lock_point", lambda *args: pytest.fail("ran with a garbled ctrl"))
    assert core.main() == 1
    assert "REMCDR_CORE_CTRL" in capsys.readouterr().err


@pytest.mark.parametrize("level", [0.452, 1.638])
def test_every_run_holds_the_set_ctrl(monkeypatch, tmp_path, level):
    for name in ("h.spice", "c.spice"):
        (tmp_path / name).write_text("*\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "h.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "c.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("REMCDR_CORE_CTRL", f"{level}")
    monkeypatch.setattr(core, "operating_seed", lambda *args: {"seed": None, "rise": {}, "mismatch": False})
    decks = []

    def ngspice(text, folder, rise=None):
        decks.append(text)
        raise core.BenchError("stop after the deck")

    monkeypatch.setattr(core, "ngspice", ngspice)
    monkeypatch.setattr(core, "WORKERS", 1)
    assert core.main() == 1
    holds = [line for text in decks for line in text.splitlines() if line.startswith("vhold ")]
    assert holds == [f"vhold hold 0 {level:g}"]

    decks.clear()
    with pytest.raises(core.BenchError):
        core.slide_run(tmp_path / "h.spice", tmp_path / "c.spice", tmp_path / "slide", ctrl=level)
    assert f"vhold hold 0 {level:g}" in decks[0].splitlines()


# ---------------------------------------------------------------------------
# Lock search and detector sweep on a known detector
# ---------------------------------------------------------------------------
def known_detector(monkeypatch, lock_ps, amps_per_ps, start_ps=3.0):
    """lock_run of a detector whose mean ctrl current is linear in phase about lock_ps."""
    def lock_run(header, cells, folder, delay, ctrl=core.CTRL_LOCK, seeded=None):
        phase = (delay + UI / 2 + start_ps * 1e-12) % UI
        offset = (phase * 1e12 - lock_ps + UI_PS / 2) % UI_PS - UI_PS / 2
        return {"phase": phase, "delay": delay, "offset_ps": offset, "current": amps_per_ps * offset,
                "errors": 0, "compared": 40, "amplitude": 0.3, "density": 0.5, "clock_to_q": 17e-12}

    monkeypatch.setattr(core, "lock_run", lock_run)


@pytest.mark.parametrize("lock_ps", [12.0, 27.3, 40.0])
def test_lock_search_finds_zero_current(monkeypatch, tmp_path, lock_ps):
    known_detector(monkeypatch, lock_ps, 0.5e-6)
    lock, runs = core.find_lock(tmp_path / "h", tmp_path / "c", tmp_path)
    assert lock == pytest.approx(lock_ps, abs=1e-6)
    assert len({math.copysign(1, run["current"]) for run in runs}) == 2


def test_lock_search_rejects_a_falling_current(monkeypatch, tmp_path):
    known_detector(monkeypatch, 27.3, -0.5e-6)
    with pytest.raises(core.BenchError):
        core.find_lock(tmp_path / "h", tmp_path / "c", tmp_path)


def test_detector_sweep_slope_in_amps_per_radian(monkeypatch, tmp_path):
    known_detector(monkeypatch, 30.0, 0.5e-6)
    monkeypatch.setattr(core, "operating_seed", lambda *args: {"seed": None, "rise": {}})
    for name in ("h.spice", "c.spice"):
        (tmp_path / name).write_text("*\n")
    found = core.detector_sweep(tmp_path / "h.spice", tmp_path / "c.spice", tmp_path)
    assert found["lock_phase_ps"] == pytest.approx(30.0, abs=1e-6)
    assert found["kpd_a_per_rad"] == pytest.approx(0.5e-6 * UI_PS / (2 * math.pi), rel=1e-6)
    assert len(found["phase_ps"]) == len(found["ctrl_current_a"]) >= len(core.SWEEP_PS) + 2
    assert found["phase_ps"] == sorted(found["phase_ps"])


def test_metastable_decisions_at_the_slips_widen_the_window_centre():
    bits = core.alternating(220)
    edges, decided = slide(8e-12, bits)
    slips = np.flatnonzero(decided[1:] == decided[:-1])
    decided[slips[0] + 2] = ~decided[slips[0] + 2]
    decided[slips[-1] - 1] = ~decided[slips[-1] - 1]
    found = lockpoint.sampling_offset(edges, decided, bits, FIRST_BIT, UI)
    assert found["errors"] == 2
    assert found["centre"] * 1e12 == pytest.approx(8.0 + UI_PS / 2, abs=found["uncertainty"] * 1e12 / 2 + 0.2)
