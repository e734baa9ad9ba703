# ---------------------------------------------------------------------------
# test_flow.py : parser of the flow bench
# ---------------------------------------------------------------------------
import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

import bench  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


# ---------------------------------------------------------------------------
# Constraints
# ---------------------------------------------------------------------------
def test_clock_periods():
    assert bench.clock_periods(text("final.sdc")) == {"ref_clk": 8.0, "rx_clk": 4.0, "div_clk": 5.0}


def test_fastest_clock_listed_last():
    assert min(bench.clock_periods(text("final_fast_div.sdc")).values()) == 3.5


def test_clock_without_period_fails():
    with pytest.raises(bench.FlowError):
        bench.clock_periods(text("final_garbled.sdc"))


def test_derate():
    assert bench.derate_pct(text("final.sdc")) == pytest.approx(5.0, abs=1e-9)


def test_smaller_derate_wins():
    assert bench.derate_pct(text("final_small_early.sdc")) == pytest.approx(2.0, abs=1e-9)


def test_missing_late_derate_fails():
    with pytest.raises(bench.FlowError):
        bench.derate_pct(text("final_no_late.sdc"))


# ---------------------------------------------------------------------------
# Slack
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["corners.rpt", "corners_swapped.rpt"])
def test_corner_slacks_in_either_order(name):
    slacks = bench.corner_slacks(text(name))
    assert slacks == {"slow": (0.312, 0.241), "fast": (1.204, 0.045)}
    assert min(pair[0] for pair in slacks.values()) == 0.312
    assert min(pair[1] for pair in slacks.values()) == 0.045


@pytest.mark.parametrize("name", ["corners_slow_only.rpt", "corners_garbled.rpt"])
def test_bad_corner_report_fails(name):
    with pytest.raises(bench.FlowError):
        bench.corner_slacks(text(name))


def test_empty_corner_report_fails():
    with pytest.raises(bench.FlowError):
        bench.corner_slacks("")


def test_finish_slacks():
    assert bench.finish_slacks(text("finish.json")) == (0.31, 0.04)
    assert bench.finish_slacks(text("finish_hold_miss.json")) == (0.31, -0.12)


@pytest.mark.parametrize("name", ["finish_no_hold.json", "finish_garbled.json"])
def test_bad_final_metrics_fail(name):
    with pytest.raises(bench.FlowError):
        bench.finish_slacks(text(name))


# ---------------------------------------------------------------------------
# Routing
# ---------------------------------------------------------------------------
def test_route_violations_last_iteration():
    assert bench.route_violations(text("route.log")) == 0
    assert bench.route_violations(text("route_left.log")) == 3


def test_unfinished_route_fails():
    with pytest.raises(bench.FlowError):
        bench.route_violations(text("route_stopped.log"))


# ---------------------------------------------------------------------------
# A whole run folder
# ---------------------------------------------------------------------------
def run_folder(root, finish="finish.json", corners="corners.rpt", route="route.log", skip=()):
    for part in ("results", "reports", "logs"):
        (root / part / bench.STAGE).mkdir(parents=True)
    results = root / "results" / bench.STAGE
    reports = root / "reports" / bench.STAGE
    files = {results / "6_final.sdc": CASES / "final.sdc",
             root / "logs" / bench.STAGE / "6_report.json": CASES / finish,
             reports / "6_corners.rpt": CASES / corners,
             root / "logs" / bench.STAGE / "5_2_route.log": CASES / route}
    for target, source in files.items():
        if target.name not in skip:
            shutil.copy(source, target)
    for name in ("6_final.gds", "6_final.odb"):
        if name not in skip:
            (results / name).write_bytes(b"\0")
    return root


def test_figures_of_a_run(tmp_path):
    figures = bench.figures(run_folder(tmp_path))
    assert figures == {"clock_period_ns": 4.0, "derate_pct": pytest.approx(5.0),
                       "corners_timed": 2, "setup_slack_ns": 0.31, "hold_slack_ns": 0.04,
                       "route_violations": 0}


def test_worst_hold_from_final_metrics(tmp_path):
    figures = bench.figures(run_folder(tmp_path, finish="finish_hold_miss.json"))
    assert figures["hold_slack_ns"] == -0.12


def test_worst_slack_from_corner_report(tmp_path):
    figures = bench.figures(run_folder(tmp_path, finish="finish_better.json"))
    assert (figures["setup_slack_ns"], figures["hold_slack_ns"]) == (0.312, 0.045)


@pytest.mark.parametrize("name", ["6_final.sdc", "6_corners.rpt", "6_report.json", "5_2_route.log",
                                  "6_final.gds"])
def test_missing_output_fails(tmp_path, name):
    with pytest.raises(bench.FlowError):
        bench.figures(run_folder(tmp_path, skip=(name,)))


def test_bench_exits_non_zero_on_a_bad_run(tmp_path, capsys):
    run_folder(tmp_path / "flow", corners="corners_garbled.rpt")
    assert bench.main(["--work", str(tmp_path / "flow"), "--reuse"]) == 1
    assert "unparsed corner line" in capsys.readouterr().err
