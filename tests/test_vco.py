# ---------------------------------------------------------------------------
# test_vco.py : VCO bench measurements
# ---------------------------------------------------------------------------
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench"))

import vco  # noqa: E402


def square(freq, duty, cycles=40, points=64, phase=0.1):
    t = np.arange(cycles * points) / (points * freq)
    fraction = (t * freq + phase) % 1.0
    return t, np.where(fraction < duty, 0.3, -0.3) + 1e-3 * np.sin(2 * np.pi * 7.3 * freq * t)


def sine(freq, cycles=40, points=64):
    t = np.arange(cycles * points) / (points * freq)
    return t, 0.25 * np.sin(2 * np.pi * freq * t + 0.3)


# ---------------------------------------------------------------------------
# Frequency and duty cycle
# ---------------------------------------------------------------------------
def test_frequency_of_known_sine():
    t, v = sine(16e9)
    ctrl = np.linspace(1.0, 2.0, t.size)
    centres, freq = vco.cycle_frequencies(t, v, ctrl)
    assert np.allclose(freq, 16e9, rtol=1e-3)
    assert centres[0] < centres[-1]


def test_frequency_not_doubled_by_both_edges():
    t, v = sine(8e9)
    _, freq = vco.cycle_frequencies(t, v, np.zeros_like(t))
    assert np.median(freq) == pytest.approx(8e9, rel=1e-3)


def test_ctrl_taken_at_cycle_centre():
    t, v = sine(10e9)
    ctrl = t / t[-1]
    centres, _ = vco.cycle_frequencies(t, v, ctrl)
    rising, _ = vco.edges(t, v)
    assert centres[0] == pytest.approx(0.5 * (rising[0] + rising[1]) / t[-1], rel=1e-6)


def test_duty_cycle_known_and_swapped():
    t, v = square(16e9, 0.40)
    assert vco.duty_cycle(t, v) == pytest.approx(0.40, abs=0.01)
    assert vco.duty_cycle(t, -v) == pytest.approx(0.60, abs=0.01)


def test_duty_cycle_window_keeps_only_near_cycles():
    t, v = square(16e9, 0.45)
    assert vco.duty_cycle(t, v, keep=lambda f: abs(f / 16e9 - 1) < 0.02) == pytest.approx(0.45, abs=0.01)
    with pytest.raises(ValueError):
        vco.duty_cycle(t, v, keep=lambda f: abs(f / 8e9 - 1) < 0.02)


def test_band_duty_takes_cycles_inside_the_range():
    t, low = square(16e9, 0.40)
    _, high = square(16e9, 0.60)
    v = np.concatenate([low, high])
    t = np.concatenate([t, t + t[-1] + t[1]])
    ctrl = np.linspace(0.0, 2.0, t.size)
    assert vco.band_duty(t, v, ctrl, 0.05, 0.9) == pytest.approx(0.40, abs=0.01)
    assert vco.band_duty(t, v, ctrl, 1.1, 1.95) == pytest.approx(0.60, abs=0.01)
    with pytest.raises(ValueError):
        vco.band_duty(t, v, ctrl, 2.5, 3.0)


def test_band_duty_returns_the_worst_part_in_both_orders():
    t, near = square(16e9, 0.52)
    _, far = square(16e9, 0.44)
    ctrl = np.linspace(0.0, 2.0, 2 * t.size)
    both = np.concatenate([t, t + t[-1] + t[1]])
    for first, second in ((near, far), (far, near)):
        duty = vco.band_duty(both, np.concatenate([first, second]), ctrl, 0.0, 2.0, parts=2)
        assert duty == pytest.approx(0.44, abs=0.01)


def test_duty_worst_in_both_orders():
    assert vco.duty_worst({"band0_ck": 0.52, "band1_ck": 0.47}) == ("band1_ck", 0.47)
    assert vco.duty_worst({"band0_ck": 0.47, "band1_ck": 0.52}) == ("band0_ck", 0.47)
    with pytest.raises(ValueError):
        vco.duty_worst({})


# ---------------------------------------------------------------------------
# Band table, margin, overlap and K_VCO
# ---------------------------------------------------------------------------
def test_band_table_and_slope():
    ctrl = np.linspace(0.5, 2.0, 301)
    freq = 14e9 + 2e9 * (ctrl - 0.5)
    rows = vco.band_table(ctrl, freq, bin_v=0.05)
    assert [c for c, _ in rows] == sorted(c for c, _ in rows)
    assert vco.kvco(rows) == pytest.approx(2e9, rel=0.01)
    assert vco.span(rows) == pytest.approx((14e9, 17e9), rel=0.002)
    low, high = vco.span(rows, 1.0, 1.5)
    assert low == pytest.approx(15e9, rel=0.01) and high == pytest.approx(16e9, rel=0.01)


def test_kvco_ignores_flat_start():
    ctrl = np.linspace(0.1, 2.3, 221)
    freq = np.where(ctrl < 0.9, 14e9, 14e9 + 2e9 * (ctrl - 0.9))
    assert vco.kvco(vco.band_table(ctrl, freq)) == pytest.approx(2e9, rel=0.03)


def test_lock_voltage():
    rows = [(0.5, 14e9), (1.0, 15e9), (1.5, 16.5e9), (2.0, 17e9)]
    assert vco.lock_voltage(rows) == pytest.approx(1.0 + 0.5 * (1.0 / 1.5), rel=1e-6)
    with pytest.raises(ValueError):
        vco.lock_voltage([(0.5, 17e9), (1.0, 18e9)])


def test_band_table_reaches_both_ends():
    ctrl = np.linspace(0.1, 2.4, 97)
    freq = 12e9 + 1e9 * ctrl
    rows = vco.band_table(ctrl, freq)
    assert rows[0][0] == pytest.approx(ctrl[1]) and rows[-1][0] == pytest.approx(ctrl[-2])
    assert vco.span(rows) == pytest.approx((12e9 + 1e9 * ctrl[1], 12e9 + 1e9 * ctrl[-2]))


def test_margin_known_answer():
    margin, band = vco.band_margin_pct({0: (14e9, 17e9), 1: (14.5e9, 18e9)})
    assert band == 1 and margin == pytest.approx(100 * 1.5 / 16, rel=1e-6)


def test_margin_picks_best_in_both_orders():
    spans_a = {0: (15.2e9, 17.6e9), 1: (16.4e9, 19.0e9)}
    spans_b = {0: (15.7e9, 18.0e9), 1: (15.0e9, 17.0e9)}
    assert vco.band_margin_pct(spans_a) == (pytest.approx(5.0), 0)
    assert vco.band_margin_pct(spans_b) == (pytest.approx(100 * 1 / 16), 1)


def test_margin_negative_when_no_band_holds_target():
    margin, _ = vco.band_margin_pct({0: (12e9, 15e9), 1: (16.5e9, 19e9)})
    assert margin < 0


def test_overlap_in_both_orders():
    spans = {0: (10e9, 12e9), 1: (11e9, 13e9), 2: (12.5e9, 14e9)}
    assert vco.overlap_min(spans) == pytest.approx(13e9 / 12.5e9)
    spans = {0: (10e9, 11e9), 1: (10.5e9, 13e9), 2: (11e9, 14e9)}
    assert vco.overlap_min(spans) == pytest.approx(11e9 / 10.5e9)


def test_reachable_range():
    ctrl = np.linspace(0.0, 2.5, 126)
    pump = np.where(ctrl < 2.2, 10e-6, 10e-6 * np.clip((2.5 - ctrl) / 0.3, 0, 1))
    assert vco.reachable(ctrl, pump, +1) == pytest.approx(2.34, abs=0.03)
    assert vco.reachable(ctrl, pump, -1) == pytest.approx(0.0)


# ---------------------------------------------------------------------------
# Missing or garbled input
# ---------------------------------------------------------------------------
def test_flat_or_short_wave_fails():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(ValueError):
        vco.cycle_frequencies(t, np.full_like(t, 0.1), t)
    with pytest.raises(ValueError):
        vco.cycle_frequencies(t[:2], t[:2], t[:2])


def test_bad_values_fail():
    t, v = sine(16e9)
    v[10] = np.nan
    with pytest.raises(ValueError):
        vco.cycle_frequencies(t, v, t)
    with pytest.raises(ValueError):
        vco.band_table([], [])
    with pytest.raises(ValueError):
        vco.overlap_min({0: (1e9, 2e9), 2: (1.5e9, 3e9)})
    with pytest.raises(ValueError):
        vco.band_margin_pct({})


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(vco.BenchError):
        vco.read_columns(tmp_path / "absent.txt", ["out"])
    path = tmp_path / "garbled.txt"
    path.write_text("time out\n" + "".join(f"{i}e-12 0.1\n" for i in range(20)) + "3e-11 x\n")
    with pytest.raises(vco.BenchError):
        vco.read_columns(path, ["out"])
    path.write_text("time ck\n" + "".join(f"{i}e-12 0.1\n" for i in range(20)))
    with pytest.raises(vco.BenchError):
        vco.read_columns(path, ["out"])


def test_ramp_short_of_ctrl_max_fails():
    ctrl = np.linspace(0.05, 2.30, 50)
    with pytest.raises(vco.BenchError):
        vco.ramp_reach(ctrl, 2.40, 7)
    assert vco.ramp_reach(ctrl, 2.31, 7) == pytest.approx(2.30)


def test_log_without_value_fails(tmp_path):
    with pytest.raises(vco.BenchError):
        vco.read_values("v(ctrl) = \n", ["level"], tmp_path / "x.log")


# ---------------------------------------------------------------------------
# Ramp deck
# ---------------------------------------------------------------------------
def pwl_levels(deck, name):
    line = next(line for line in deck.splitlines() if line.startswith(name + " "))
    values = [float(x) for x in line[line.index("pwl(") + 4:line.index(")")].split()]
    return values[1], values[-1]


def test_ramp_deck_pumps_down_then_up_through_vtoi():
    deck = vco.ramp_deck("h.spice", "c.spice", 2.5, 1.2, 5, 0.1, "band5")
    instances = [line.split() for line in deck.splitlines() if line[:1] in ("x", "v")]
    assert not any(words[-1] == "loop_filter" for words in instances)
    assert not any(words[0] == "vramp" for words in instances)
    assert "vpden pd_en 0 1.2" in deck and "xvtoi prop_p prop_n ref_p ref_n pd_en" in deck
    start_p, end_p = pwl_levels(deck, "vpp")
    start_n, end_n = pwl_levels(deck, "vpn")
    assert start_p == start_n and end_p > end_n
    assert end_p - end_n == pytest.approx(vco.PROP_STEP)
    start_rp, end_rp = pwl_levels(deck, "vrp")
    start_rn, end_rn = pwl_levels(deck, "vrn")
    assert start_rp == start_rn and end_rp < end_rn
    assert f"rpp prop_src_p prop_p {vco.SOURCE_R}" in deck
    assert "v(ctrl)=0.1000" in deck
    assert "vband0 band0 0 1.2" in deck and "vband1 band1 0 0" in deck and "vband2 band2 0 1.2" in deck


def test_ramp_deck_takes_the_seed():
    deck = vco.ramp_deck("h.spice", "c.spice", 2.5, 1.2, 0, 0.1, "band0", "/tmp/seed.spice")
    assert '.include "/tmp/seed.spice"' in deck and ".nodeset" not in deck
    assert ".nodeset v(nbias)=0.65" in vco.ramp_deck("h.spice", "c.spice", 2.5, 1.2, 0, 0.1, "band0")


def test_ramp_deck_thermal_start_and_kick():
    thermal = [("xvco.xqma1.t", "3.1"), ("xclk.xq1.t", "4.9")]
    deck = vco.ramp_deck("h.spice", "c.spice", 2.5, 1.2, 0, 0.1, "band0", None, thermal)
    assert ".ic v(xvco.xqma1.t)=3.1" in deck and ".ic v(xclk.xq1.t)=4.9" in deck
    assert "v(xvco.a_p)" in deck
    balanced = vco.ramp_deck("h.spice", "c.spice", 2.5, 1.2, 0, 0.1, "thermal", kick=False)
    assert "v(xvco.a_p)" not in balanced and ".ic v(ctrl)=0.1000" in balanced


def test_hold_deck_seeds_ctrl_and_can_leave_out_the_vco():
    full = vco.range_deck("h.spice", "c.spice", 2.5, 1.2, True, True, ctrl_start=1.1)
    assert ".nodeset v(ctrl)=1.1000" in full and "vco_core" in full and "vmeter" not in full
    seed = vco.range_deck("h.spice", "c.spice", 2.5, 1.2, True, True, vco=False)
    assert "vco_core" not in seed and "nodeset v(ctrl)" not in seed and "print level" in seed
    sweep = vco.range_deck("h.spice", "c.spice", 2.5, 1.2, True, False)
    assert "vmeter ctrl 0" in sweep and "vco_core" in sweep


def test_seeded_deck_replaces_the_bias_nodeset(tmp_path, monkeypatch):
    seed = tmp_path / "seed.spice"
    seed.write_text(".nodeset v(ctrl)=1.1\n")
    monkeypatch.setattr(vco.spice, "seed_nodeset", lambda deck, cells, folder: seed)
    deck = vco.range_deck("h.spice", "c.spice", 2.5, 1.2, True, True)
    text, _cpu = vco.seeded(deck, "c.spice", tmp_path)
    assert vco.BIAS_NODESET not in text and f'.include "{seed.resolve()}"' in text
    with pytest.raises(vco.BenchError):
        vco.seeded(text, "c.spice", tmp_path)


# ---------------------------------------------------------------------------
# CPU count of a band run
# ---------------------------------------------------------------------------
ANALYSIS_LINE = "Total analysis time (seconds) = 0.6"


def started(folder, name, script):
    with open(folder / f"{name}.log", "w") as log:
        return vco.subprocess.Popen([sys.executable, "-c", script], stdout=log)


def test_cpu_of_an_idle_run_is_not_its_elapsed_time(tmp_path):
    process = started(tmp_path, "idle", f"import time; time.sleep(0.6); print('{ANALYSIS_LINE}')")
    assert vco.finish(process, tmp_path, "idle") < 0.3


def test_cpu_of_a_busy_run_is_counted(tmp_path):
    script = ("import time\nend = time.process_time() + 0.6\nwhile time.process_time() < end: pass\n"
              f"print('{ANALYSIS_LINE}')")
    process = started(tmp_path, "busy", script)
    assert 0.5 < vco.finish(process, tmp_path, "busy") < 1.2


def test_run_without_analysis_time_fails(tmp_path):
    process = started(tmp_path, "cut", "print('Total elapsed time (seconds) = 0.1')")
    with pytest.raises(vco.BenchError, match="no analysis time"):
        vco.finish(process, tmp_path, "cut")


def test_run_with_nonzero_exit_fails(tmp_path):
    process = started(tmp_path, "crash", f"print('{ANALYSIS_LINE}'); raise SystemExit(3)")
    with pytest.raises(vco.BenchError, match="exit 3"):
        vco.finish(process, tmp_path, "crash")
