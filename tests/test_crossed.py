# ---------------------------------------------------------------------------
# test_crossed.py : header, runner and rows of the crossed-corner runs
# ---------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "check"))
import crossed  # noqa: E402
from crossed import Bench, CrossedError, Outcome, Row  # noqa: E402

SECTIONS = {
    "cornerMOSlv": ["mos_tt", "mos_ss", "mos_ff"],
    "cornerMOShv": ["mos_tt", "mos_ss", "mos_ff"],
    "cornerRES":   ["res_typ", "res_bcs", "res_wcs"],
    "cornerCAP":   ["cap_typ", "cap_bcs", "cap_wcs"],
    "cornerHBT":   ["hbt_typ", "hbt_bcs", "hbt_wcs"],
    "cornerDIO":   ["dio_tt", "dio_ss", "dio_ff"],
}


def fake_kit(root, drop=None):
    """Model libraries with section names only, and one OSDI file."""
    libs = root / "ihp-sg13g2" / "libs.tech" / "ngspice"
    (libs / "models").mkdir(parents=True, exist_ok=True)
    (libs / "osdi").mkdir(exist_ok=True)
    (libs / "osdi" / "psp103.osdi").write_text("")
    (libs / "models" / "sg13g2_bondpad.lib").write_text("* bondpad\n")
    for library, sections in SECTIONS.items():
        text = "".join(".LIB %s\n.ENDL %s\n" % (s, s) for s in sections if s != drop)
        (libs / "models" / (library + ".lib")).write_text(text)
    return root


def header_lines(text):
    return [line.split() for line in text.splitlines()]


# ---------------------------------------------------------------------------
# Corners and header
# ---------------------------------------------------------------------------
def test_pass_fast_header_takes_fast_passives_and_slow_transistors(tmp_path):
    text = crossed.model_header("pass_fast", crossed.corner("pass_fast"), fake_kit(tmp_path))
    sections = {Path(words[1]).stem: words[2] for words in header_lines(text) if words[0] == ".lib"}
    assert sections == {"cornerMOSlv": "mos_ss", "cornerMOShv": "mos_ss", "cornerRES": "res_bcs",
                        "cornerCAP": "cap_bcs", "cornerHBT": "hbt_wcs", "cornerDIO": "dio_ss"}
    assert [".temp", "110"] in header_lines(text)
    assert [".param", "vdd=1.14"] in header_lines(text)
    assert [".param", "vcc=2.375"] in header_lines(text)
    assert text.splitlines()[0] == "* pass_fast"


def test_pass_slow_header_is_the_mirror_of_pass_fast(tmp_path):
    text = crossed.model_header("pass_slow", crossed.corner("pass_slow"), fake_kit(tmp_path))
    sections = {Path(words[1]).stem: words[2] for words in header_lines(text) if words[0] == ".lib"}
    assert (sections["cornerMOSlv"], sections["cornerRES"], sections["cornerCAP"], sections["cornerHBT"]) \
        == ("mos_ff", "res_wcs", "cap_wcs", "hbt_bcs")
    assert [".temp", "-20"] in header_lines(text)
    assert [".param", "vdd=1.26"] in header_lines(text)
    assert [".param", "vcc=2.625"] in header_lines(text)


def test_supplies_stay_within_five_percent():
    for values in crossed.CORNERS.values():
        assert abs(values["vdd"] / 1.2 - 1) <= 0.05 + 1e-9
        assert abs(values["vcc"] / 2.5 - 1) <= 0.05 + 1e-9
        assert -20 <= values["temp"] <= 110


def test_unknown_corner_fails():
    with pytest.raises(CrossedError, match="unknown crossed corner"):
        crossed.corner("slow_hot")


def test_unknown_corner_on_the_command_line_fails(capsys):
    assert crossed.main(["--corners", "nokit_corner"]) != 0
    assert "unknown crossed corner" in capsys.readouterr().out


def test_missing_kit_section_fails(tmp_path):
    with pytest.raises(CrossedError, match="hbt_wcs"):
        crossed.model_header("pass_fast", crossed.corner("pass_fast"), fake_kit(tmp_path, drop="hbt_wcs"))


# ---------------------------------------------------------------------------
# Bench runner
# ---------------------------------------------------------------------------
def run(tmp_path, command, optional=False, source="bench.py"):
    root = tmp_path / "project"
    root.mkdir(exist_ok=True)
    (root / "bench.py").write_text("")
    cell = root / "cell.spice"
    cell.write_text(".subckt cell a b\n.ends\n")
    bench = Bench("probe", source, command, optional)
    return crossed.run_bench(bench, "fast_hot_low", crossed.corner("fast_hot_low"), tmp_path / "runs",
                             fake_kit(tmp_path / "kit"), root=root, cells=[("cell", cell)])


def test_bench_gets_the_corner_settings(tmp_path):
    command = ('echo "temp = $SIGNOFF_TEMP"; echo "vcc = $SIGNOFF_VCC"; echo "vdd = $SIGNOFF_VDD"; '
               'grep -c "^.lib" "$SIGNOFF_HEADER" | sed "s/^/libs = /"; '
               'grep -c "^.subckt cell" "$SIGNOFF_NETLIST" | sed "s/^/cells = /"')
    outcome = run(tmp_path, command)
    assert outcome.state == "ran", outcome.message
    assert outcome.figures == {"temp": [110.0], "vcc": [2.375], "vdd": [1.14], "libs": [6.0], "cells": [1.0]}


def test_bench_that_exits_non_zero_is_a_failure(tmp_path):
    outcome = run(tmp_path, 'echo "phase_offset_ps = 1.0"; echo "ngspice failed" >&2; exit 3')
    assert outcome.state == "failed"
    assert "exit 3" in outcome.message and "ngspice failed" in outcome.message


def test_bench_without_figures_is_a_failure(tmp_path):
    outcome = run(tmp_path, 'echo "lock run 1: phase 3 ps"')
    assert outcome.state == "failed"
    assert "no figures" in outcome.message


def test_non_finite_figure_is_a_failure(tmp_path):
    outcome = run(tmp_path, 'echo "phase_offset_ps = nan"')
    assert outcome.state == "failed"


def test_missing_bench_fails_unless_optional(tmp_path):
    assert run(tmp_path, "true", source="vco.py").state == "failed"
    assert run(tmp_path, "true", optional=True, source="vco.py").state == "absent"


def test_figures_keep_every_value_and_skip_text():
    figures = crossed.parse_figures("lock run 1: x = 3 ps\na = 1\nb.c = -2e-3\na = 4\nword = high\n")
    assert figures == {"a": [1.0, 4.0], "b.c": [-0.002]}


# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------
def outcome(**figures):
    return Outcome("core", "pass_fast", "ran", figures={k: list(v) for k, v in figures.items()})


def test_max_row_takes_the_largest_value_in_either_order():
    row = Row("phase_offset", "core.phase_offset_ps", high=5)
    assert crossed.judge(row, outcome(phase_offset_ps=[1.0, 6.0])) == ("6", "MISS")
    assert crossed.judge(row, outcome(phase_offset_ps=[6.0, 1.0])) == ("6", "MISS")
    assert crossed.judge(row, outcome(phase_offset_ps=[4.9])) == ("4.9", "pass")


def test_min_row_takes_the_smallest_value_in_either_order():
    row = Row("vco_band_margin", "vco.band_margin_pct", low=3)
    assert crossed.judge(row, outcome(band_margin_pct=[2.0, 4.0]))[1] == "MISS"
    assert crossed.judge(row, outcome(band_margin_pct=[4.0, 2.0]))[1] == "MISS"
    assert crossed.judge(row, outcome(band_margin_pct=[3.1]))[1] == "pass"


def test_stretch_miss_is_marked_as_such():
    row = Row("phase_offset_tight", "core.phase_offset_ps", high=2, stretch=True)
    assert crossed.judge(row, outcome(phase_offset_ps=[3.0]))[1] == "stretch miss"


def test_missing_figure_or_failed_run_fails_the_row():
    row = Row("phase_offset", "core.phase_offset_ps", high=5)
    assert crossed.judge(row, outcome(window_width_ps=[40.0]))[1] == "FAIL"
    assert crossed.judge(row, Outcome("core", "pass_fast", "failed"))[1] == "FAIL"


def test_rows_for_named_corners_or_samples_do_not_apply(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "a"\nfigure = "core.x"\nmax = 5\n'
                      '[[spec]]\nname = "b"\nfigure = "core.x"\nmax = 5\nsamples = 5\n'
                      '[[spec]]\nname = "c"\nfigure = "lane.y"\nmin = 60\ncorners = ["slow_hot"]\n')
    assert [row.name for row in crossed.crossed_rows(limits)] == ["a"]


def test_locked_rows_are_read_unchanged():
    rows = {row.name: row for row in crossed.crossed_rows()}
    assert rows["phase_offset"].high == 5 and not rows["phase_offset"].stretch
    assert rows["vco_band_margin"].low == 3
    assert "lane_energy" not in rows and "phase_offset_mismatch" not in rows
    assert all(math.isfinite(row.low if row.low is not None else row.high) for row in rows.values())
