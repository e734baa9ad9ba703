# ---------------------------------------------------------------------------
# test_lane.py : lane bench driver, delay and window helpers
# ---------------------------------------------------------------------------
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench"))

import lane  # noqa: E402
import spice  # noqa: E402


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
# HBT temperature rise
# ---------------------------------------------------------------------------
CELLS = """
.subckt pair a b vcc vss
XQ1 vcc a e vss npn13G2 Nx=1
XQ2 vcc b e vss npn13G2 Nx=2
XR1 e vss vss rppd w=1e-6 l=2e-6
.ends
.subckt stage a b vcc vss
xleft a b vcc vss pair
xright b
+ a vcc vss pair
.ends
"""
DECK = "xtop in_p in_n vcc 0 stage\nxq9 vcc in_p e 0 npn13G2\n"
LOG = """xtop.xleft.xq1.t = 10.0
xtop.xright.xq1.t = 6.0
xtop.xleft.xq2.t = 2.5e+00
xtop.xright.xq2.t = 3.5
xq9.t = 50.0
xtop.xleft.e = 1.2
"""


def test_rises_follow_the_hierarchy():
    maps = lane.hierarchy(CELLS, DECK)
    assert maps["stage"] == {"xleft": "pair", "xright": "pair"}
    rises = lane.device_rises(LOG, maps)
    assert rises == {"pair": {"xq1": [10.0, 6.0], "xq2": [2.5, 3.5]}}


def test_cells_carry_their_rise_and_no_self_heating(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS)
    path = lane.lane_cells({"cells": cells, "folder": tmp_path}, {"pair": {"xq1": 8.0, "xq2": 3.0}})
    text = path.read_text()
    assert "XQ1 vcc a e vss npn13G2 selft=0 dtemp=8.000 Nx=1" in text
    assert "XQ2 vcc b e vss npn13G2 selft=0 dtemp=3.000 Nx=2" in text


def test_cells_in_another_form_fail(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt pair a b vcc vss\nXQ1 vcc a e npn13G2\n.ends\n")
    with pytest.raises(lane.BenchError):
        lane.lane_cells({"cells": cells, "folder": tmp_path}, {})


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


def _rise_inputs(tmp_path, monkeypatch, fixed, heated):
    import thermal

    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt pd_core a\n.ends\n")
    for level in ("rx_frontend", "demux_1to8", "deser_1to8", "lane"):
        (tmp_path / f"{level}.spice").write_text("")
    decks = {"frontend": "front", "detector": "detect", "backend": "back"}
    monkeypatch.setattr(lane, "thermal_decks", lambda inputs: decks)
    monkeypatch.setattr(thermal, "rises", lambda text, folder, name: fixed(name))
    monkeypatch.setattr(thermal, "cell_rises", lambda rise, text, folder: rise)
    monkeypatch.setattr(lane, "heated_rises", lambda inputs, block, text, folder, texts: heated(block))
    return {"folder": tmp_path, "cells": cells, "levels": tmp_path}


def test_rises_fall_back_to_the_heated_run(tmp_path, monkeypatch, capsys):
    import thermal

    def fixed(block):
        if block == "frontend":
            raise thermal.ThermalError("not settled")
        return {"sxor": {"xq1": [4.0]}}

    inputs = _rise_inputs(tmp_path, monkeypatch, fixed, lambda block: {"ctle": {"xq1": [9.0, 11.0]}})
    rises = lane.thermal_rises(inputs)
    assert rises == {"ctle": {"xq1": 10.0}, "sxor": {"xq1": 4.0}}
    assert "frontend block rises from its self-heated operating point" in capsys.readouterr().out


def test_rises_without_either_method_stop_the_bench(tmp_path, monkeypatch):
    import thermal

    def fixed(block):
        raise thermal.ThermalError("not settled")

    def heated(block):
        if block == "backend":
            return {"cml_latch": {"xq1": [2.0]}}
        raise lane.BenchError("no operating point")

    inputs = _rise_inputs(tmp_path, monkeypatch, fixed, heated)
    with pytest.raises(lane.BenchError, match="frontend block has neither"):
        lane.thermal_rises(inputs)
