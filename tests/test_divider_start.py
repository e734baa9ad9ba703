# ---------------------------------------------------------------------------
# test_divider_start.py : crossing counts of the divider start-up run
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "check"))
import corners  # noqa: E402
import divider_start  # noqa: E402
from divider_start import StartError, crossings, judge, without_initial_conditions  # noqa: E402

CLOCK = 16e9
T = np.arange(0, 8e-9, 1e-12)


def square(ratio, delay=0.1e-9, amplitude=0.28):
    return amplitude * np.sign(np.sin(2 * np.pi * CLOCK / ratio * (T - delay)) + 1e-9)


def waves(**override):
    result = {"div8": square(2), "div4": square(4), "clk2": square(8)}
    result.update(override)
    return result


def test_divider_chain_counts():
    figures, faults = judge(T, waves())
    assert faults == []
    assert figures["div8_crossings"] == 64 and figures["clk2_crossings"] == 16
    assert figures["clk2_swing_v"] == pytest.approx(0.28)


def test_stuck_last_divider_fails():
    _, faults = judge(T, waves(clk2=np.full_like(T, 0.28)))
    assert any("clk2 crosses 0" in fault for fault in faults)
    assert any("swings" in fault for fault in faults)


@pytest.mark.parametrize("net, ratio", [("clk2", 4), ("div4", 8), ("div8", 1)])
def test_wrong_ratio_fails(net, ratio):
    _, faults = judge(T, waves(**{net: square(ratio)}))
    assert len(faults) == 1 and faults[0].startswith(net)


def test_small_clk2_fails():
    _, faults = judge(T, waves(clk2=square(8, amplitude=0.1)))
    assert faults == ["clk2 swings 0.100 V, below 0.20 V"]


def test_crossing_interpolation():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    assert list(crossings(t, np.array([-1.0, 1.0, 1.0, -3.0]), 0.0, 3.0)) == pytest.approx([0.5, 2.25])


@pytest.mark.parametrize("case", ["short", "nan", "backwards", "window"])
def test_garbled_waveforms_fail(case):
    t, v = T.copy(), square(8)
    if case == "short":
        t, v = t[:3], v[:3]
    elif case == "nan":
        v[100] = np.nan
    elif case == "backwards":
        t = t[::-1].copy()
    elif case == "window":
        t, v = t[:1000], v[:1000]
    with pytest.raises(StartError):
        crossings(t, v, 4e-9, 8e-9 - 1e-12)


def test_missing_waveform_fails():
    with pytest.raises(StartError):
        judge(T, {"div8": square(2), "div4": square(4)})


def test_initial_conditions_are_removed():
    text = "xdm1 a b c\n.ic v(div8_p)={vcc-0.02}\n  .IC v(x)=1\nxds1 d e f\n"
    assert without_initial_conditions(text) == "xdm1 a b c\nxds1 d e f"


def test_waves_read_with_one_time_column(tmp_path):
    from divider_start import read_waves
    path = tmp_path / "start.txt"
    path.write_text("0.0 0.1 0.2 0.3\n1e-12 0.1 0.2 -0.3\n")
    t, waves = read_waves(path)
    assert list(t) == [0.0, 1e-12] and list(waves["clk2"]) == [0.3, -0.3]
    path.write_text("0.0 0.1 0.0 0.2 0.0 0.3\n")
    with pytest.raises(StartError):
        read_waves(path)
    with pytest.raises(StartError):
        read_waves(tmp_path / "none.txt")


# ---------------------------------------------------------------------------
# Corner command line
# ---------------------------------------------------------------------------
LOCKED = {"slow_cold": {"temp": -20.0}, "fast_cold": {"temp": -20.0}}


def check(argv, outcomes, tmp_path, monkeypatch):
    """run_checks with a run that returns or raises what outcomes gives for each corner."""
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    seen = []

    def run(name, corner, folder, pdk_root):
        seen.append((name, corner["temp"], Path(folder).parent == tmp_path / "work", pdk_root))
        outcome = outcomes[name]
        if isinstance(outcome, Exception):
            raise outcome
        return outcome

    code = corners.run_checks(argv + ["--workdir", str(tmp_path / "work")], "probe", "probe", ("slow_cold",),
                              tmp_path, lambda: LOCKED, run, (StartError,), lambda name, failed: failed, 2)
    return code, seen


def test_every_corner_runs_and_failures_count(tmp_path, monkeypatch, capsys):
    outcomes = {"slow_cold": False, "fast_cold": True, "pass_fast": StartError("no clk2")}
    code, seen = check(["--corners", "slow_cold", "fast_cold"], outcomes, tmp_path, monkeypatch)
    assert code == 1
    assert sorted(seen) == [("fast_cold", -20.0, True, str(tmp_path)), ("slow_cold", -20.0, True, str(tmp_path))]
    assert "probe: 2 corners, 1 failed" in capsys.readouterr().out


def test_a_raised_error_is_a_failed_corner(tmp_path, monkeypatch, capsys):
    outcomes = {"slow_cold": False, "pass_fast": StartError("no clk2")}
    code, seen = check(["--corner", "pass_fast"], outcomes, tmp_path, monkeypatch)
    assert code == 1
    assert [name for name, *_ in seen] == ["pass_fast"]
    text = capsys.readouterr().out
    assert "FAIL pass_fast: no clk2" in text
    assert "probe: 1 corners, 1 failed" in text


def test_passing_corners_exit_zero(tmp_path, monkeypatch):
    code, _ = check([], {"slow_cold": False}, tmp_path, monkeypatch)
    assert code == 0


@pytest.mark.parametrize("argv, message", [
    (["--corners", "nokit_corner"], "unknown corner nokit_corner"),
    (["--corner", "nokit_corner"], "no crossed corner"),
    (["--corner", "extra=ss,wcs,wcs"], "must read"),
])
def test_bad_corner_names_fail(argv, message, tmp_path, monkeypatch, capsys):
    code, seen = check(argv, {}, tmp_path, monkeypatch)
    assert code == 1
    assert seen == []
    assert message in capsys.readouterr().out


def test_missing_pdk_root_fails(monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert divider_start.main(["--corners", "slow_cold"]) == 1
    assert "PDK_ROOT is not set" in capsys.readouterr().out


def test_report_prints_figures_and_faults(capsys):
    assert divider_start.report("slow_cold", ({"clk2_swing": 0.31}, [])) is False
    assert divider_start.report("fast_cold", ({"clk2_swing": 0.12}, ["clk2 swing 0.12 V"])) is True
    text = capsys.readouterr().out
    assert "clk2_swing_slow_cold = 0.31" in text
    assert "FAIL fast_cold: clk2 swing 0.12 V" in text
