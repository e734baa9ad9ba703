# ---------------------------------------------------------------------------
# test_lane.py : lane bench driver, delay and window helpers
# ---------------------------------------------------------------------------
import os
import pathlib
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench"))

import lane  # noqa: E402
import spice  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent


def parse_pwl(text):
    values = [float(word) for word in text.split()]
    return np.array(values[0::2]), np.array(values[1::2])


# ---------------------------------------------------------------------------
# Driver
# ---------------------------------------------------------------------------
def test_driver_starts_at_midpoint():
    times, volts = parse_pwl(spice.driver_pwl([1, 1, 0, 1], +1))
    assert times[0] == 0.0 and volts[0] == 0.0
    assert volts[1] == pytest.approx(spice.DRIVER_SWING)
    assert times[1] == pytest.approx(spice.DRIVER_RAMP / 2)


def test_driver_levels_and_edges():
    bits = [1, 0, 0, 1, 0, 1, 1, 1]
    times, volts = parse_pwl(spice.driver_pwl(bits, +1))
    assert np.all(np.diff(times) > 0)
    centres = (np.arange(len(bits)) + 0.5) * lane.UI
    sampled = np.interp(centres, times, volts)
    expected = np.where(np.array(bits) == 1, spice.DRIVER_SWING, -spice.DRIVER_SWING)
    assert np.allclose(sampled, expected)


def test_driver_negative_side_is_inverse():
    bits = [1, 0, 1, 1, 0]
    times_p, volts_p = parse_pwl(spice.driver_pwl(bits, +1))
    times_n, volts_n = parse_pwl(spice.driver_pwl(bits, -1))
    assert np.allclose(times_p, times_n)
    assert np.allclose(volts_p, -volts_n)


def test_driver_edge_rate():
    times, volts = parse_pwl(spice.driver_pwl([0, 1], +1))
    t20 = np.interp(-0.6 * spice.DRIVER_SWING, volts[-2:], times[-2:])
    t80 = np.interp(0.6 * spice.DRIVER_SWING, volts[-2:], times[-2:])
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
    assert lane.bit_delay(t, v, bits, lane.UI, 0, 60) == delay
    assert lane.bit_delay(t, v, bits, lane.UI, max(delay - 4, 0), delay + 4) == delay


@pytest.mark.parametrize("wrong", [0, 100])
def test_bit_delay_with_one_wrong_bit(wrong):
    bits = lane.measure.prbs7(235)
    received = list(bits)
    received[wrong] ^= 1
    t, v = square_wave(received, 17)
    t, v = t[t <= 235 * lane.UI], v[t <= 235 * lane.UI]
    assert lane.bit_delay(t, v, bits, lane.UI, 13, 21) == 17
    eye = lane.measure.eye_of_bits(t, 0.2 * v, lane.UI, bits, 17 * lane.UI, 16, 152)
    assert eye["bits"] == 152
    assert eye["decision_errors"] == (1 if 16 <= wrong < 168 else 0)


def test_bit_delay_inverted_fails():
    bits = lane.measure.prbs7(127)
    t, v = square_wave(bits, 5)
    with pytest.raises(ValueError):
        lane.bit_delay(t, -v, bits, lane.UI, 0, 20)


def test_bit_delay_outside_its_range_fails():
    bits = lane.measure.prbs7(127)
    t, v = square_wave(bits, 30)
    with pytest.raises(ValueError):
        lane.bit_delay(t, v, bits, lane.UI, 10, 20)


def toggle_wave(bits_long, ui=lane.UI, points=16):
    t = np.arange(bits_long * points) * ui / points
    return t, np.where(np.floor(t / ui).astype(int) % 2 == 0, 1.0, -1.0)


def test_bit_delay_tie_is_its_own_error():
    bits = [1, 0] * 80
    t, v = toggle_wave(200)
    assert lane.bit_delay(t, v, bits, lane.UI, 1, 2) == 2
    with pytest.raises(lane.TiedDelay):
        lane.bit_delay(t, v, bits, lane.UI, 0, 4)


class ToggleModel:
    """Stands in for the model: a 1010 pattern, on which delays two UI apart tie."""

    def model_ctle_wave(self, params, folder, bits, code):
        return toggle_wave(420)


def test_model_eye_takes_the_lane_delay_on_a_tie():
    bits = [1, 0] * 200
    eye = lane.model_eye(ToggleModel(), None, None, bits, 0, 4, 16, 152, near=4)
    assert eye["delay"] == 4
    assert eye["bits"] == 152
    assert eye["height"] > 0
    with pytest.raises(lane.TiedDelay):
        lane.model_eye(ToggleModel(), None, None, bits, 0, 4, 16, 152)


def test_bit_delay_empty_fails():
    with pytest.raises(ValueError):
        lane.bit_delay([0.0], [0.0], [1, 0, 1], lane.UI, 0, 4)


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


# ---------------------------------------------------------------------------
# HBT temperature rise by instance path
# ---------------------------------------------------------------------------
SOURCES = {"xcore": ("detector", "xcore"), "xdemux": ("backend", "xdemux")}
BLOCK_RISES = {
    "detector": {"xcore.xslave.xq5": 11.2, "xdm1.xq5": 3.0},
    "backend":  {"xdemux.xdm1.xq5": 9.87, "xdemux.xq0a.xq5": 1.7, "xbias.xq21": 12.5},
}
LANE_PATHS = ["xlane.xcore.xslave.xq5", "xlane.xdemux.xdm1.xq5", "xlane.xdemux.xq0a.xq5"]


def test_each_lane_instance_takes_its_own_rise():
    rises = lane.map_rises(LANE_PATHS, BLOCK_RISES, SOURCES)
    assert rises == {"xlane.xcore.xslave.xq5": 11.2, "xlane.xdemux.xdm1.xq5": 9.87,
                     "xlane.xdemux.xq0a.xq5": 1.7}


@pytest.mark.parametrize("path, reason", [
    ("xlane.xdemux.xq1a.xq5", "not in the backend deck"),
    ("xlane.xvtoi.xq1", "no block deck"),
    ("xlane.xq1", "no block deck"),
    ("xother.xcore.xslave.xq5", "no block deck"),
])
def test_a_lane_device_without_a_rise_fails(path, reason):
    with pytest.raises(lane.BenchError, match=f"1 npn13G2 of the lane have no rise .*{reason}"):
        lane.map_rises(LANE_PATHS + [path], BLOCK_RISES, SOURCES)


def test_a_block_deck_that_did_not_run_fails():
    with pytest.raises(lane.BenchError, match="2 npn13G2 .*not in the backend deck"):
        lane.map_rises(LANE_PATHS, {"detector": BLOCK_RISES["detector"]}, SOURCES)


def test_a_rise_that_is_not_finite_fails():
    broken = {"detector": {"xcore.xslave.xq5": float("nan")}, "backend": BLOCK_RISES["backend"]}
    with pytest.raises(lane.BenchError, match="is nan"):
        lane.map_rises(LANE_PATHS, broken, SOURCES)


def test_pre_run_rises_drop_the_lane_prefix():
    rises = {"xlane.xcore.xslave.xq5": 11.2, "xlane.xfront.xlim.xq1": 9.9, "xtop.xq1": 1.0}
    assert lane.deck_rises(rises) == {"xcore.xslave.xq5": 11.2, "xfront.xlim.xq1": 9.9}


HEATED_LOG = """xcore.xslave.xq5.t = 1.120000e+01
v(xdemux.xdm1.xq5.t) = 9.87
xdemux.xdm1.xq5#collector = 2.3
xdemux.xdm1.t = 4.0
"""


def test_thermal_nodes_are_read_by_path():
    rises = lane.device_rises(HEATED_LOG, ["xcore.xslave.xq5", "xdemux.xdm1.xq5"])
    assert rises == {"xcore.xslave.xq5": 11.2, "xdemux.xdm1.xq5": 9.87}


@pytest.mark.parametrize("log, message", [
    (HEATED_LOG.replace("v(xdemux.xdm1.xq5.t) = 9.87\n", ""), "no thermal node printed for 1"),
    (HEATED_LOG.replace("9.87", "9.8.7"), "reads '9.8.7'"),
    (HEATED_LOG.replace("9.87", "nan"), "not finite"),
    (HEATED_LOG + "xcore.xslave.xq5.t = 11.3\n", "printed twice"),
    ("", "no thermal node printed for 2"),
])
def test_garbled_thermal_nodes_fail(log, message):
    with pytest.raises(lane.BenchError, match=re.escape(message)):
        lane.device_rises(log, ["xcore.xslave.xq5", "xdemux.xdm1.xq5"])


def kit_folder(tmp_path):
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("the kit decks need $PDK_ROOT")
    models = pathlib.Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "header.spice").write_text(f".lib {models / 'cornerHBT.lib'} hbt_typ\n.temp 25\n")
    return tmp_path


# One cell at two currents. With VBE near 0.86 V the emitter resistors give
# about 1.08 and 0.55 mA at VCE 0.96 V, so rth x P is about 11.5 and 5.9 K
# with the kit's rth of 11,000 K/W for Nx=1.
TWO_CURRENTS = """* one cell at two currents
.include "header.spice"
.subckt stage b vcc vss re=1k
XQ1 vcc b e vss npn13G2 Nx=1
RE e vss {re}
.ends stage
vcc vcc 0 1.5
vb b 0 1.4
xfast b vcc 0 stage re=500
xslow b vcc 0 stage re=1000
.control
op
.endc
.end
"""


def test_two_instances_of_one_cell_at_different_currents(tmp_path):
    import thermal

    folder = kit_folder(tmp_path)
    block = thermal.rises(TWO_CURRENTS, folder, quiet=True)
    heated = thermal.heated_rises(TWO_CURRENTS, folder)
    sources = {"xfast": ("block", "xfast"), "xslow": ("block", "xslow")}
    rises = lane.map_rises(["xlane.xfast.xq1", "xlane.xslow.xq1"], {"block": block}, sources)
    assert rises["xlane.xfast.xq1"] == pytest.approx(11.5, rel=0.1)
    assert rises["xlane.xslow.xq1"] == pytest.approx(5.9, rel=0.1)
    assert rises["xlane.xfast.xq1"] == pytest.approx(heated["xfast.xq1"], rel=0.005)
    assert rises["xlane.xslow.xq1"] == pytest.approx(heated["xslow.xq1"], rel=0.005)


def test_applied_rises_follow_the_instance(tmp_path):
    folder = kit_folder(tmp_path)
    text = lane.with_rises(TWO_CURRENTS, folder, {"xfast.xq1": 11.5, "xslow.xq1": 5.9})
    assert "XQ1 vcc b e vss npn13G2 selft=0 Nx=1" in text.splitlines()
    assert "alter q.xfast.xq1.qnpn13g2 dtemp=11.5000" in text
    assert "alter q.xslow.xq1.qnpn13g2 dtemp=5.9000" in text
    with pytest.raises(lane.BenchError, match="no rise for 1 npn13G2, first xslow.xq1"):
        lane.with_rises(TWO_CURRENTS, folder, {"xfast.xq1": 11.5})


def test_blocks_without_training_fail_clearly(monkeypatch):
    monkeypatch.setitem(sys.modules, "training", None)
    with pytest.raises(lane.BenchError, match="training"):
        lane.run_blocks({})


# ---------------------------------------------------------------------------
# Words in port order
# ---------------------------------------------------------------------------
def word_run(sent, words, order=None):
    """rx_data changing on the falling edge of a 4 ns rx_clk, word w holding sent[64 w + i] on rx_data[i]."""
    period = 4e-9
    t = np.arange(0, (words + 1) * period, period / 40)
    clock = np.where((t % period) < period / 2, 1.2, 0.0)
    word = np.floor((t - period / 2) / period).clip(0).astype(int)
    order = order or list(range(64))
    data = [np.where(np.take(sent, 64 * word + order[index]) == 1, 1.2, 0.0) for index in range(64)]
    return t, clock, data


def test_words_in_port_order_compare_clean():
    sent = lane.measure.prbs7(64 * 5)
    t, clock, data = word_run(sent, 4)
    branches = lane.word_bits(t, clock, data, 0.6, 0.0)
    result = lane.measure.compare_stream(branches, sent, lead_in=16)
    assert result["errors"] == 0 and result["compared"] >= 127


def test_words_with_two_ports_swapped_fail():
    sent = lane.measure.prbs7(64 * 5)
    order = list(range(64))
    order[9], order[17] = order[17], order[9]
    t, clock, data = word_run(sent, 4, order)
    result = lane.measure.compare_stream(lane.word_bits(t, clock, data, 0.6, 0.0), sent, lead_in=16)
    assert result["errors"] > 0


# ---------------------------------------------------------------------------
# Model against transistors
# ---------------------------------------------------------------------------
def test_model_error_known_answer():
    assert lane.model_error_pct(90.0, 100.0) == pytest.approx(10.0)
    assert lane.model_error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert lane.model_error_pct(200.0, 100.0) == pytest.approx(100.0)
    assert lane.model_error_pct(0.4, 0.8) == pytest.approx(50.0)


def test_model_error_is_taken_against_the_transistors():
    assert lane.model_error_pct(125.0, 100.0) == pytest.approx(25.0)
    assert lane.model_error_pct(100.0, 125.0) == pytest.approx(20.0)


@pytest.mark.parametrize("model, transistors", [(None, 100.0), (100.0, None), (float("nan"), 100.0),
                                                (100.0, float("inf")), (100.0, 0.0), (100.0, -5.0),
                                                ("90", 100.0)])
def test_model_error_of_bad_input_fails(model, transistors):
    with pytest.raises(ValueError):
        lane.model_error_pct(model, transistors)


class FakeModel:
    """Stands in for training: the CTLE wave of each code is the bits, 17 UI late, at 10 mV a code."""

    def __init__(self, invert=False):
        self.invert = invert

    def model_ctle_wave(self, params, folder, bits, code):
        t, v = square_wave(bits, 17)
        return t, (-v if self.invert else v) * 0.01 * (code + 1)


def lane_figures():
    return {"first_bit": 40, "bits_compared": 152, "ctle_eye_height_mv": 80.0, "ctle_eye_width_ui": 0.8}


def test_model_eye_over_the_compared_bits(tmp_path):
    bits = lane.measure.prbs7(235)
    figures = lane_figures()
    lane.compare_model(FakeModel(), {"quiet": tmp_path}, tmp_path, bits, 4, 16, figures)
    for code in range(8):
        assert figures[f"model_eye_c{code}_height_mv"] == pytest.approx(20.0 * (code + 1), rel=0.01)
    assert figures["model_eye_height_mv"] == pytest.approx(100.0, rel=0.01)
    assert figures["model_eye_height_error_pct"] == pytest.approx(25.0, rel=0.05)
    width = figures["model_eye_width_ui"]
    assert 0.85 < width <= 1.0
    assert figures["model_eye_width_error_pct"] == pytest.approx(100 * (width - 0.8) / 0.8)
    assert "first_bit" not in figures


def test_model_eye_of_other_bits_fails(tmp_path):
    bits = lane.measure.prbs7(235)
    with pytest.raises(ValueError):
        lane.compare_model(FakeModel(invert=True), {"quiet": tmp_path}, tmp_path, bits, 4, 16, lane_figures())
    with pytest.raises(KeyError):
        lane.compare_model(FakeModel(), {"quiet": tmp_path}, tmp_path, bits, 4, 16, {"bits_compared": 152})


def test_every_lane_npn13g2_has_a_block_deck(tmp_path, monkeypatch):
    import thermal

    if not (ROOT / "build" / "channel" / "long.spice").is_file():
        pytest.fail("the lane decks need the built cells and channels (make all)")
    monkeypatch.setattr(os, "environ", dict(os.environ))
    inputs = lane.local_inputs("typical", tmp_path)
    decks = lane.thermal_decks(inputs)
    block_rises = {}
    for block, text in decks.items():
        found = thermal.devices(thermal.deck_lines(text, tmp_path)[0])
        block_rises[block] = {path: float(index) for index, path in enumerate(sorted(found))}
    paths = lane.lane_paths(inputs)
    rises = lane.map_rises(paths, block_rises)
    assert len(rises) == len(paths) > 400
    expected = {"xlane.xdemux.xdm1.xq5": ("backend", "xdemux.xdm1.xq5"),
                "xlane.xcore.xmaster.xq1": ("detector", "xcore.xmaster.xq1"),
                "xlane.xfront.xctle2.xq1": ("frontend", "xfront.xctle2.xq1"),
                "xlane.xconvck.xq1": ("backend", "xconvck.xq1")}
    for path, (block, place) in expected.items():
        assert rises[path] == block_rises[block][place]

    # the demux clock comes through clk_buf at the lower level, never from a source
    assert re.search(r"(?m)^xclk ckin_p ckin_n ck_p ck_n ckd_p ckd_n qbias vcc 0 clk_buf$", decks["backend"])
    assert not re.search(r"(?m)^[vr]\S*\s.*\bckd_[pn]\b", decks["backend"])


def _rise_inputs(tmp_path, monkeypatch, fixed, heated):
    import thermal

    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt pd_core a\n.ends\n")
    decks = {"frontend": "front", "detector": "detect", "backend": "back"}
    monkeypatch.setattr(lane, "thermal_decks", lambda inputs: decks)
    monkeypatch.setattr(lane, "lane_paths", lambda inputs: ["xlane.xfront.xctle1.xq1", "xlane.xcore.xslave.xq1",
                                                            "xlane.xdemux.xdm1.xq5"])
    monkeypatch.setattr(thermal, "rises", lambda text, folder, name: fixed(name))
    monkeypatch.setattr(lane, "heated_rises", lambda inputs, block, text, folder: heated(block))
    return {"folder": tmp_path, "cells": cells, "levels": tmp_path}


def fixed_rises(block):
    return {"frontend": {"xfront.xctle1.xq1": 18.0, "xcore.xslave.xq1": 7.0},
            "detector": {"xcore.xslave.xq1": 4.0},
            "backend": {"xdemux.xdm1.xq5": 9.9}}[block]


def test_rises_fall_back_to_the_heated_run(tmp_path, monkeypatch, capsys):
    import thermal

    def fixed(block):
        if block == "frontend":
            raise thermal.ThermalError("not settled")
        return fixed_rises(block)

    inputs = _rise_inputs(tmp_path, monkeypatch, fixed, lambda block: {"xfront.xctle1.xq1": 10.0})
    rises = lane.thermal_rises(inputs)
    assert rises == {"xlane.xfront.xctle1.xq1": 10.0, "xlane.xcore.xslave.xq1": 4.0, "xlane.xdemux.xdm1.xq5": 9.9}
    assert "frontend block rises from its self-heated operating point" in capsys.readouterr().out


def test_rises_without_either_method_stop_the_bench(tmp_path, monkeypatch):
    import thermal

    def fixed(block):
        raise thermal.ThermalError("not settled")

    def heated(block):
        if block == "backend":
            return {"xdemux.xdm1.xq5": 2.0}
        raise lane.BenchError("no operating point")

    inputs = _rise_inputs(tmp_path, monkeypatch, fixed, heated)
    with pytest.raises(lane.BenchError, match="frontend block has neither"):
        lane.thermal_rises(inputs)


def test_a_lane_device_missing_from_its_block_run_stops_the_bench(tmp_path, monkeypatch):
    def fixed(block):
        return {key: value for key, value in fixed_rises(block).items() if key != "xdemux.xdm1.xq5"}

    inputs = _rise_inputs(tmp_path, monkeypatch, fixed, lambda block: {})
    with pytest.raises(lane.BenchError, match="first xlane.xdemux.xdm1.xq5 .not in the backend deck"):
        lane.thermal_rises(inputs)
