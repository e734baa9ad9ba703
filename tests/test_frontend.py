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


def test_failed_simulator_run_raises(tmp_path, monkeypatch):
    class Done:
        returncode = 1
        stdout = "Error: unknown subckt: xfront\n"
        stderr = ""

    monkeypatch.setattr(frontend.subprocess, "run", lambda *args, **kwargs: Done())
    with pytest.raises(FrontendError, match="ngspice failed"):
        frontend.run("* deck\n.end\n", tmp_path, "broken")


def test_error_line_with_clean_exit_raises(tmp_path, monkeypatch):
    class Done:
        returncode = 0
        stdout = "doAnalyses: TRAN:  Timestep too small\nsimulation(s) aborted\n"
        stderr = ""

    monkeypatch.setattr(frontend.subprocess, "run", lambda *args, **kwargs: Done())
    with pytest.raises(FrontendError, match="ngspice failed"):
        frontend.run("* deck\n.end\n", tmp_path, "broken")


def test_missing_input_file_raises(tmp_path):
    with pytest.raises(FrontendError, match="missing"):
        frontend.choose_boost(tmp_path / "header.spice", tmp_path / "cells.spice",
                              tmp_path / "channel.spice", tmp_path / "work")
