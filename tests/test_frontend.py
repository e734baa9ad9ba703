# ---------------------------------------------------------------------------
# test_frontend.py : boost choice on synthetic responses
# ---------------------------------------------------------------------------
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench"))

import frontend  # noqa: E402
from frontend import FrontendError, pick_flattest, read_response, spread_db  # noqa: E402

FREQUENCY = np.logspace(6, np.log10(8e9), 201)


def tilt(db_at_8g):
    """Response falling linearly in log frequency by db_at_8g from 1 MHz to 8 GHz."""
    share = np.log10(FREQUENCY / FREQUENCY[0]) / np.log10(FREQUENCY[-1] / FREQUENCY[0])
    return FREQUENCY, 10 ** (-db_at_8g * share / 20)


# ---------------------------------------------------------------------------
# Spread
# ---------------------------------------------------------------------------
def test_spread_of_known_tilt():
    assert spread_db(*tilt(6.0)) == pytest.approx(6.0, abs=1e-9)


def test_spread_counts_a_peak_as_well_as_a_dip():
    frequency, magnitude = tilt(0.0)
    magnitude = magnitude.copy()
    magnitude[50] = 10 ** (3 / 20)
    magnitude[150] = 10 ** (-1 / 20)
    assert spread_db(frequency, magnitude) == pytest.approx(4.0, abs=1e-9)


def test_spread_ignores_points_above_the_band():
    frequency = np.append(FREQUENCY, [1e10, 2e10])
    magnitude = np.append(np.ones_like(FREQUENCY), [10.0, 0.01])
    assert spread_db(frequency, magnitude) == pytest.approx(0.0, abs=1e-12)


def test_spread_is_in_db_of_magnitude_not_power():
    frequency = FREQUENCY
    magnitude = np.where(frequency > 1e9, 0.5, 1.0)
    assert spread_db(frequency, magnitude) == pytest.approx(6.0206, abs=1e-3)


# ---------------------------------------------------------------------------
# Choice
# ---------------------------------------------------------------------------
def test_least_spread_wins():
    responses = {code: tilt(abs(code - 5) * 2.0 + 0.5) for code in range(8)}
    code, table = pick_flattest(responses)
    assert code == 5
    assert table[5] == pytest.approx(0.5, abs=1e-9)
    assert table[0] == pytest.approx(10.5, abs=1e-9)


@pytest.mark.parametrize("low, high", [(2, 6), (6, 2)])
def test_unequal_values_in_both_orders(low, high):
    responses = {low: tilt(1.0), high: tilt(3.0)}
    code, _ = pick_flattest(responses)
    assert code == low


def test_a_rising_response_is_as_bad_as_a_falling_one():
    rising = (FREQUENCY, 1 / tilt(2.0)[1])
    code, table = pick_flattest({3: rising, 4: tilt(1.5)})
    assert code == 4
    assert table[3] == pytest.approx(2.0, abs=1e-9)


@pytest.mark.parametrize("order", [(1, 4, 6), (6, 4, 1), (4, 6, 1)])
def test_tie_goes_to_more_boost(order):
    responses = {code: tilt(2.0) for code in order}
    responses[0] = tilt(5.0)
    code, _ = pick_flattest(responses)
    assert code == 6


def test_near_tie_outside_tolerance_is_not_a_tie():
    responses = {2: tilt(2.0), 7: tilt(2.0 + 10 * frontend.TIE_DB)}
    code, _ = pick_flattest(responses)
    assert code == 2


# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------
def test_no_responses_fail():
    with pytest.raises(FrontendError):
        pick_flattest({})


def test_band_not_covered_fails():
    frequency = np.logspace(6, 9, 50)
    with pytest.raises(FrontendError, match="covers"):
        spread_db(frequency, np.ones_like(frequency))


@pytest.mark.parametrize("bad", [np.nan, np.inf, 0.0, -1.0])
def test_bad_magnitude_fails(bad):
    frequency, magnitude = tilt(1.0)
    magnitude = magnitude.copy()
    magnitude[10] = bad
    with pytest.raises(FrontendError):
        spread_db(frequency, magnitude)


def test_frequency_not_increasing_fails():
    frequency, magnitude = tilt(1.0)
    frequency = frequency.copy()
    frequency[[20, 21]] = frequency[[21, 20]]
    with pytest.raises(FrontendError, match="increase"):
        spread_db(frequency, magnitude)


def test_unequal_lengths_fail():
    frequency, magnitude = tilt(1.0)
    with pytest.raises(FrontendError):
        spread_db(frequency, magnitude[:-1])


def test_bad_code_fails():
    with pytest.raises(FrontendError):
        pick_flattest({"3": tilt(1.0)})


# ---------------------------------------------------------------------------
# Response file
# ---------------------------------------------------------------------------
def write(path, text):
    path.write_text(text)
    return path


def test_read_response_round_trip(tmp_path):
    frequency, magnitude = tilt(4.0)
    text = "".join(f" {f:.10e}  {m:.10e} \n" for f, m in zip(frequency, magnitude))
    got_frequency, got_magnitude = read_response(write(tmp_path / "r.txt", text))
    assert np.allclose(got_frequency, frequency, rtol=1e-9)
    assert spread_db(got_frequency, got_magnitude) == pytest.approx(4.0, abs=1e-6)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FrontendError, match="not written"):
        read_response(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", [
    "",
    " 1e6 0.5\n",
    " 1e6 0.5\n 2e6 abc\n",
    " 1e6 0.5 0.0\n 2e6 0.5 0.0\n",
    " 1e6 0.5\n 2e6 nan\n",
    "Error: no such vector\n",
])
def test_garbled_file_fails(tmp_path, text):
    with pytest.raises(FrontendError):
        read_response(write(tmp_path / "r.txt", text))


def fake_ngspice(monkeypatch, text, code=0, writes=(), cpu=13.0):
    def fake(command, folder, environment, log):
        log.write_text(text)
        for name in writes:
            (folder / name).write_text("1 2\n")
        return code, cpu

    monkeypatch.setattr(frontend.spice, "_execute", fake)


def test_failed_simulator_run_raises(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, "Error: unknown subckt: xfront\n", code=1)
    with pytest.raises(FrontendError, match="ngspice failed"):
        frontend.run("* deck\n.end\n", tmp_path, "broken", "broken.txt")


def test_error_line_with_clean_exit_raises(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, "doAnalyses: TRAN:  Timestep too small\nsimulation(s) aborted\n")
    with pytest.raises(FrontendError, match="ngspice failed"):
        frontend.run("* deck\n.end\n", tmp_path, "broken", "broken.txt")


COUNTS = "Total elapsed time (seconds) = 30.0\nTotal analysis time (seconds) = 29.5\n"


def test_runner_counts_cpu_of_the_process(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, COUNTS, writes=["out.txt"])
    before = frontend.spice.cpu_total()
    assert frontend.spice.run("* deck\n.end\n", tmp_path, "deck", ("out.txt",)) == pytest.approx(13.0)
    assert frontend.spice.cpu_total() - before == pytest.approx(13.0)


def test_runner_fails_without_its_output(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, COUNTS)
    (tmp_path / "out.txt").write_text("stale\n")
    with pytest.raises(frontend.spice.SpiceError, match="wrote no out.txt"):
        frontend.spice.run("* deck\n.end\n", tmp_path, "deck", ("out.txt",))


def test_runner_fails_without_the_rusage_block(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, "no counts here\n", writes=["out.txt"])
    with pytest.raises(frontend.spice.SpiceError, match="rusage"):
        frontend.spice.run("* deck\n.end\n", tmp_path, "deck", ("out.txt",))


def test_runner_measures_a_real_process(tmp_path):
    code, seconds = frontend.spice._execute([sys.executable, "-c", "sum(range(3000000)); print('x')"],
                                            tmp_path, None, tmp_path / "log.txt")
    assert code == 0 and 0.0 < seconds < 30.0
    assert (tmp_path / "log.txt").read_text() == "x\n"


def test_decks_count_cpu_on_one_thread():
    text = frontend.deck("h.spice", "c.spice", "ch.spice", 3, "boost3.txt")
    assert "set num_threads=1" in text and "rusage all" in text


def test_missing_input_file_raises(tmp_path):
    with pytest.raises(FrontendError, match="missing"):
        frontend.choose_boost(tmp_path / "header.spice", tmp_path / "cells.spice",
                              tmp_path / "channel.spice", tmp_path / "work")


# ---------------------------------------------------------------------------
# HBT temperature rises in the AC decks
# ---------------------------------------------------------------------------
def response_file(folder, name, spread):
    frequency, magnitude = tilt(spread)
    (folder / name).write_text("".join(f"{f:.8e} {m:.8e}\n" for f, m in zip(frequency, magnitude)))


def test_each_code_runs_at_its_own_rises(tmp_path, monkeypatch):
    for name in ("header.spice", "cells.spice", "channel.spice"):
        (tmp_path / name).write_text("* empty\n")
    starts, decks = [], []

    def rises(text, folder, start=None, name=""):
        starts.append(start)
        return {"xfront.xlim.xq1": 10.0 + len(starts)}

    def apply(text, folder, rise):
        return text + f"\n* rise {rise['xfront.xlim.xq1']:g}"

    def run(text, workdir, name, output):
        decks.append(text)
        response_file(workdir, output, abs(int(name[-1]) - 5) + 0.5)

    monkeypatch.setattr(frontend.thermal, "rises", rises)
    monkeypatch.setattr(frontend.thermal, "apply", apply)
    monkeypatch.setattr(frontend, "run", run)
    code, table, rise = frontend.boost_with_rises(tmp_path / "header.spice", tmp_path / "cells.spice",
                                              tmp_path / "channel.spice", tmp_path)
    assert code == 5
    assert rise == {"xfront.xlim.xq1": 16.0}
    assert starts[0] is None
    assert starts[1:] == [{"xfront.xlim.xq1": 11.0 + index} for index in range(7)]
    assert [deck.splitlines()[-1] for deck in decks] == [f"* rise {11 + index}" for index in range(8)]
    assert frontend.choose_boost(tmp_path / "header.spice", tmp_path / "cells.spice",
                                 tmp_path / "channel.spice", tmp_path) == (code, table)


def test_unsettled_rises_fail_the_choice(tmp_path, monkeypatch):
    for name in ("header.spice", "cells.spice", "channel.spice"):
        (tmp_path / name).write_text("* empty\n")

    def rises(text, folder, start=None, name=""):
        raise frontend.thermal.ThermalError("temperature rises not settled in 8 steps")

    monkeypatch.setattr(frontend.thermal, "rises", rises)
    with pytest.raises(FrontendError, match="boost code 0: temperature rises not settled"):
        frontend.choose_boost(tmp_path / "header.spice", tmp_path / "cells.spice",
                              tmp_path / "channel.spice", tmp_path)
