# ------------------------------------------------------------------------
# test_deser.py : known-answer tests of the deser bench measurements
# ------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import deser                 # noqa: E402
import deser_words           # noqa: E402
import logic as logic_bench  # noqa: E402
import measure               # noqa: E402

PS = 1e-12
WORD = 4e-9
VDD = 1.2


# ------------------------------------------------------------------------
# Signal sources
# ------------------------------------------------------------------------
def words_from(sent, latency, count):
    """Words a correct deserialiser would give, bit 8k + j = branch j, slot k."""
    return [list(sent[latency + 64 * index:latency + 64 * (index + 1)]) for index in range(count)]


def logic(times, levels, stop, rise=20 * PS):
    """CMOS waveform that moves to levels[k] at times[k], with linear edges."""
    t, v = [0.0], [VDD * levels[0]]
    for time, previous, level in zip(times, levels[:-1], levels[1:]):
        if level != previous:
            t += [time, time + rise]
            v += [VDD * previous, VDD * level]
    t.append(stop)
    v.append(VDD * levels[-1])
    return np.array(t), np.array(v)


def square(period, first_rise, stop, rise=20 * PS, high=0.5):
    """Clock of the given period and share of high time, sampled on a fine grid."""
    t = np.arange(0.0, stop, 1 * PS)
    phase = (t - first_rise) % period
    v = np.clip(phase / rise, 0.0, 1.0)
    fall = high * period
    v = np.where(phase >= fall, np.clip(1.0 - (phase - fall) / rise, 0.0, 1.0), v)
    v[t < first_rise] = 0.0
    return t, VDD * v


SENT = measure.prbs7(640)


# ------------------------------------------------------------------------
# compare_words
# ------------------------------------------------------------------------
def test_known_latency_no_errors():
    result = deser.compare_words(words_from(SENT, 72, 4), SENT)
    assert result["latency_bits"] == 72
    assert result["errors"] == 0
    assert result["compared"] == 192
    assert result["lead_in_errors"] == 0


def test_other_latency_found():
    result = deser.compare_words(words_from(SENT, 8 * 37, 3), SENT)
    assert result["latency_bits"] == 296
    assert result["errors"] == 0


@pytest.mark.parametrize("first, second", [(5, 13), (13, 5), (0, 1), (62, 63)])
def test_swapped_pair_gives_errors(first, second):
    words = words_from(SENT, 72, 4)
    for word in words:
        word[first], word[second] = word[second], word[first]
    result = deser.compare_words(words, SENT)
    assert result["errors"] > 0 or result["lead_in_errors"] > 0


@pytest.mark.parametrize("word, bit", [(1, 0), (2, 63), (3, 17)])
def test_one_flipped_bit_is_one_error(word, bit):
    words = words_from(SENT, 72, 4)
    words[word][bit] ^= 1
    result = deser.compare_words(words, SENT)
    assert result["errors"] == 1
    assert result["latency_bits"] == 72


def test_flip_in_lead_in_keeps_latency():
    words = words_from(SENT, 72, 4)
    words[0][9] ^= 1
    result = deser.compare_words(words, SENT)
    assert result["latency_bits"] == 72
    assert result["lead_in_errors"] == 1
    assert result["errors"] == 0


def test_branch_rotation_gives_errors():
    # output j carries branch j + 1, and output 7 carries branch 0
    words = words_from(SENT, 72, 4)
    words = [[word[8 * slot + (branch + 1) % 8] for slot in range(8) for branch in range(8)]
             for word in words]
    result = deser.compare_words(words, SENT)
    assert result["latency_bits"] % 8 == 0
    assert result["errors"] >= 8


def test_slots_reversed_give_errors():
    words = words_from(SENT, 72, 4)
    words = [[word[8 * (7 - slot) + branch] for slot in range(8) for branch in range(8)]
             for word in words]
    result = deser.compare_words(words, SENT)
    assert result["errors"] > 0 or result["lead_in_errors"] > 0


@pytest.mark.parametrize("words, message", [
    ([], "non-empty"),
    ([[0] * 64], "no more than"),
    ([[0] * 64, [0] * 63], "63 bits"),
    ([[0] * 64, [0] * 65], "65 bits"),
    ([[0] * 64, [2] + [0] * 63], "other than 0 and 1"),
    ([[0] * 64, [0.5] + [0] * 63], "other than 0 and 1"),
    ("1" * 128, "non-empty"),
])
def test_garbled_words_fail(words, message):
    with pytest.raises(ValueError, match=message):
        deser.compare_words(words, SENT)


def test_short_sent_pattern_fails():
    with pytest.raises(ValueError, match="shorter than the lead-in"):
        deser.compare_words(words_from(SENT, 0, 3), SENT[:40])


# ------------------------------------------------------------------------
# capture_words
# ------------------------------------------------------------------------
def wave_of_words(words, stop, first_fall=1e-9, delay=100 * PS):
    """rx_clk falling at first_fall + n WORD, word n launched delay later."""
    t, clock = square(WORD, first_fall + WORD / 2, stop)
    wave = {"time": t, "v(rx_clk)": clock}
    times = [first_fall + index * WORD + delay for index in range(len(words))]
    for bit in range(64):
        levels = [0] + [word[bit] for word in words]
        edge_t, edge_v = logic(times, levels, stop)
        wave[f"v(rx_data{bit})"] = np.interp(t, edge_t, edge_v)
    return wave


def test_capture_words_in_port_order():
    words = words_from(SENT, 16, 3)
    wave = wave_of_words(words, 14e-9)
    edges, captured = deser.capture_words(wave, VDD / 2, 0.0)
    assert captured == words
    assert np.allclose(edges[:3], [3e-9 + 10 * PS, 7e-9 + 10 * PS, 11e-9 + 10 * PS], atol=2 * PS)


def test_capture_without_an_output_fails():
    wave = wave_of_words(words_from(SENT, 16, 2), 10e-9)
    del wave["v(rx_data40)"]
    with pytest.raises(ValueError, match="rx_data40"):
        deser.capture_words(wave, VDD / 2, 0.0)


# ------------------------------------------------------------------------
# change_window
# ------------------------------------------------------------------------
def clock_and_outputs(delays, stop=20e-9, first_fall=2e-9):
    t, clock = square(WORD, first_fall + WORD / 2, stop, rise=2 * PS)
    outputs = []
    for delay in delays:
        times = [first_fall + index * WORD + delay for index in range(4)]
        edge_t, edge_v = logic(times, [0, 1, 0, 1, 0], stop, rise=0.0 + 2 * PS)
        outputs.append(np.interp(t, edge_t, edge_v))
    return t, clock, outputs


@pytest.mark.parametrize("delays", [(150 * PS, 400 * PS), (400 * PS, 150 * PS)])
def test_change_window_both_orders(delays):
    t, clock, outputs = clock_and_outputs(delays)
    earliest, latest = deser.change_window(t, clock, outputs, VDD / 2, 1e-9, 19e-9)
    assert earliest == pytest.approx(151 * PS, abs=1.5 * PS)
    assert latest == pytest.approx(401 * PS, abs=1.5 * PS)


def test_change_before_the_edge_reads_a_period_late():
    t, clock, outputs = clock_and_outputs([-100 * PS, 200 * PS])
    earliest, latest = deser.change_window(t, clock, outputs, VDD / 2, 3e-9, 19e-9)
    assert earliest == pytest.approx(201 * PS, abs=1.5 * PS)
    assert latest == pytest.approx(WORD - 99 * PS, abs=1.5 * PS)


def test_change_after_rising_edge_is_not_taken_for_falling():
    # outputs launched half a word after the falling edge, as from the rising edge
    t, clock, outputs = clock_and_outputs([WORD / 2 + 100 * PS])
    earliest, latest = deser.change_window(t, clock, outputs, VDD / 2, 1e-9, 19e-9)
    assert earliest == pytest.approx(WORD / 2 + 101 * PS, abs=2 * PS)


def test_no_change_fails():
    t, clock, _ = clock_and_outputs([100 * PS])
    with pytest.raises(ValueError, match="no output changes"):
        deser.change_window(t, clock, [np.zeros_like(t)], VDD / 2, 1e-9, 19e-9)


# ------------------------------------------------------------------------
# count_check
# ------------------------------------------------------------------------
def divided_clock(ratio_periods, period=320 * PS, start=1e-9):
    """ck2g and a divided clock whose successive periods span the given ck2g counts."""
    total = sum(ratio_periods) + 24
    t, clock = square(period, start, start + total * period)
    rises = start + period * (8 + np.concatenate(([0], np.cumsum(ratio_periods)))) + 30 * PS
    levels = [index % 2 for index in range(2 * len(rises))]
    times = sorted(list(rises) + list(rises + 0.5 * period * 16))
    edge_t, edge_v = logic(times, [0] + levels[:len(times)], t[-1])
    return t, clock, np.interp(t, edge_t, edge_v)


def test_count_of_sixteen_passes():
    t, clock, divided = divided_clock([16, 16, 16, 16])
    ok, counts = deser.count_check(t, clock, divided, VDD / 2, 16, 0.0, 3)
    assert ok == 1
    assert counts == [16, 16, 16, 16]


@pytest.mark.parametrize("periods", [[16, 15, 16, 16], [17, 16, 16, 16], [16, 16, 16, 8], [8, 16, 16, 16]])
def test_wrong_count_fails(periods):
    t, clock, divided = divided_clock(periods)
    ok, _ = deser.count_check(t, clock, divided, VDD / 2, 16, 0.0, 3)
    assert ok == 0


def test_too_few_periods_fail():
    t, clock, divided = divided_clock([16, 16])
    ok, counts = deser.count_check(t, clock, divided, VDD / 2, 16, 0.0, 3)
    assert ok == 0
    assert counts == [16, 16]


def test_stopped_divider_fails():
    t, clock, _ = divided_clock([16, 16, 16])
    ok, counts = deser.count_check(t, clock, np.full_like(t, VDD), VDD / 2, 16, 0.0, 3)
    assert ok == 0
    assert counts == []


def test_stopped_clock_fails():
    t, _, divided = divided_clock([16, 16, 16])
    ok, counts = deser.count_check(t, np.zeros_like(t), divided, VDD / 2, 16, 0.0, 3)
    assert ok == 0
    assert set(counts) == {0}


def test_garbled_clock_fails():
    t, clock, divided = divided_clock([16, 16, 16])
    with pytest.raises(ValueError, match="points"):
        deser.count_check(t, clock[:-5], divided, VDD / 2, 16, 0.0, 3)


# ------------------------------------------------------------------------
# Sources, timeline and settings
# ------------------------------------------------------------------------
def test_clock_edges_change_period():
    edges = deser.clock_edges(1e-9, [(500 * PS, 2), (320 * PS, 1)])
    expected = [1.25e-9, 1.5e-9, 1.75e-9, 2.0e-9, 2.16e-9, 2.32e-9]
    assert np.allclose(edges, expected, rtol=0, atol=1e-3 * PS)


def test_cml_pwl_ramps_centred_on_changes():
    text = deser.cml_pwl([1e-9, 2e-9], [0, 1, 1], +1, 20 * PS)
    values = [float(item) for item in text.split()]
    assert values == pytest.approx([0.0, -0.3, 0.99e-9, -0.3, 1.01e-9, 0.0], abs=1e-15)
    text = deser.cml_pwl([1e-9, 2e-9], [0, 1, 1], -1, 20 * PS)
    assert [float(item) for item in text.split()][1::2] == [0.0, 0.0, -0.3]


def test_cml_pwl_with_wrong_times_fails():
    with pytest.raises(ValueError, match="change times"):
        deser.cml_pwl([1e-9], [0, 1, 0], +1, 20 * PS)


def test_timeline_holds_the_words_and_the_count():
    first_word, switch, settle, stop, edges = deser.timeline()
    words = deser.LEAD_IN_WORDS + deser.COMPARED_WORDS
    assert switch - first_word >= words * deser.BRANCHES * deser.BRANCH_PERIOD
    assert stop - settle >= (deser.COUNT_INTERVALS + 1) * deser.COUNT_RATIO * deser.COUNT_PERIOD
    assert switch in edges and edges[-1] == pytest.approx(stop)
    assert np.all(np.diff(edges) > 0)


def test_capture_stops_at_the_switch():
    words = words_from(SENT, 16, 3)
    wave = wave_of_words(words, 14e-9)
    edges, captured = deser.capture_words(wave, VDD / 2, 0.0, 8e-9)
    assert captured == words[:2]
    assert edges.size == 2


def test_missing_settings_fail(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(deser.BenchError, match="SIGNOFF_HEADER"):
        deser.corner_inputs()


def test_missing_netlist_fails(monkeypatch, tmp_path):
    for name in ("header", "cells"):
        (tmp_path / f"{name}.spice").write_text("*\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("REMCDR_LEVELS", str(tmp_path))
    with pytest.raises(deser.BenchError, match="deser_1to8.spice"):
        deser.corner_inputs()


# ------------------------------------------------------------------------
# Count deck
# ------------------------------------------------------------------------
DESER = Path(__file__).resolve().parents[1] / "netlist" / "deser_1to8.spice"


def instances(text):
    return [line.split()[0] for line in text.splitlines() if line.startswith("x")]


def test_count_subckt_keeps_the_clock_and_divider_path():
    full = DESER.read_text()
    reduced = deser.count_subckt(full)
    assert len(instances(full)) - len(instances(reduced)) == 136
    for name in ("xckf1", "xcd1", "xckd", "xt1", "xt4", "xsync", "xcap4", "xrx1", "xdv2", "xw_ckb"):
        assert name in instances(reduced)
    assert ".subckt deser_count ck2g rx_clk div_clk vdd vss" in reduced
    code = [line for line in reduced.splitlines() if not line.startswith("*")]
    assert not any(line.startswith("+") or "rx_data" in line for line in code)


def test_count_subckt_with_a_flop_more_fails():
    full = DESER.read_text().replace("xs7_8 ", "xs7_8 s7_7 ckb s7_9 vdd vss tspc_dff\nxs7_9 ", 1)
    with pytest.raises(deser.BenchError, match="137 data flops"):
        deser.count_subckt(full)


def test_count_subckt_with_data_left_fails():
    full = DESER.read_text().replace("xcd1        ck2g", "xcd1        d3", 1)
    with pytest.raises(deser.BenchError, match="d3"):
        deser.count_subckt(full)


def test_count_deck_holds_the_data_and_runs_the_whole_clock():
    inputs = {"header": "h.spice", "cells": "c.spice", "deser": Path("d.spice")}
    first_word, switch, settle, stop, edges = deser.timeline()
    text = deser.count_deck(inputs, "count", edges, stop, "count", "deser_count.spice")
    assert "xdeser ck2g rx_clk div_clk vdd_deser 0 deser_count" in text
    assert text.count("xconv") == 9
    data = [line for line in text.splitlines() if line.startswith("vsrc_c0_p")][0]
    assert data.count(" ") == 4                         # one point, data held
    clock = [line for line in text.splitlines() if line.startswith("vsrc_c2g_p")][0]
    assert clock.count(" ") == 4 + 4 * len(edges)       # two points an edge
    assert f".tran 1p {stop:.5e}" in text


def test_count_timeline_takes_the_short_lead():
    _, switch, settle, stop, edges = deser.timeline(lead_cycles=deser.COUNT_LEAD)
    assert switch == pytest.approx(deser.START + deser.COUNT_LEAD * deser.BRANCH_PERIOD)
    assert sum(edge <= switch for edge in edges) == 2 * deser.COUNT_LEAD
    _, words_switch, words_settle, words_stop, _ = deser.timeline()
    assert stop - switch == pytest.approx(words_stop - words_switch)
    assert settle - switch == pytest.approx(words_settle - words_switch)


# ------------------------------------------------------------------------
# Word capture file
# ------------------------------------------------------------------------

def test_capture_file_round_trip(tmp_path):
    words = [(8.0 + 4.0 * index, (0x0123456789abcdef * (index + 1)) % 2 ** 64) for index in range(130)]
    figures = {"bit_errors": 0, "bits_compared": 8320, "latency_bits": 8, "lead_in_errors": 0}
    path = tmp_path / "typical.hex"
    path.write_text(deser_words.hex_text(words, figures, "abc1234"))
    assert logic_bench.read_words(path) == [word for _, word in words]
    header = path.read_text().splitlines()[:3]
    assert "corner typical, commit abc1234" in header[1] and "make deser-words" in header[1]


def test_bench_words_file_reads_back(tmp_path):
    path = tmp_path / "rx_words.txt"
    deser.write_words(path, np.array([7.8239e-9, 11.8231e-9]), [[1] + [0] * 63, [0] * 63 + [1]])
    assert deser_words.read_words(path) == [(7.8239, 1), (11.8231, 1 << 63)]


def test_bench_words_file_garbled_fails(tmp_path):
    path = tmp_path / "rx_words.txt"
    path.write_text("# header\n    7.8239 385f2b9a278a18\n")
    with pytest.raises(ValueError, match="line 2"):
        deser_words.read_words(path)
    path.write_text("# header only\n")
    with pytest.raises(ValueError, match="no word"):
        deser_words.read_words(path)
