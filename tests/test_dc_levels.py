# ---------------------------------------------------------------------------
# test_dc_levels.py : violation finder and fixtures of the DC level check
# ---------------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "dc_levels"
sys.path.insert(0, str(ROOT / "check"))
import dc_levels  # noqa: E402
import fixtures  # noqa: E402
from dc_levels import CheckError, Device, Summary, examine, parse_raw, worst_each  # noqa: E402


def lv(name, drain, gate, source, bulk, model="sg13_lv_nmos"):
    return Device(name, model, (drain, gate, source, bulk))


def hbt(name, collector, base, emitter):
    return Device(name, "npn13g2", (collector, base, emitter, "vss"))


def raw_text(values, points=1):
    lines = ["Title: test", "Plotname: Operating Point", "Flags: real",
             "No. Variables: %d" % len(values), "No. Points: %d" % points, "Variables:"]
    for index, name in enumerate(values):
        kind = "current" if name.startswith("i(") else "voltage"
        lines.append("\t%d\t%s\t%s" % (index, name, kind))
    lines.append("Values:")
    numbers = list(values.values())
    lines.append(" 0\t%r" % numbers[0])
    lines += ["\t%r" % number for number in numbers[1:]]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Thin-oxide terminal pairs
# ---------------------------------------------------------------------------
def test_pair_above_limit_is_flagged():
    summary = examine([lv("xdut.m1", "d", "g", "vss", "vss")], {"d": 1.21, "g": 0.6, "vss": 0.0},
                      "nbias", "s1", Summary())
    assert sorted(v.text.split()[1] for v in summary.violations) == ["d-b", "d-s"]
    assert summary.worst_pair == pytest.approx(1.21)


def test_pair_below_limit_passes():
    summary = examine([lv("xdut.m1", "d", "g", "vss", "vss")], {"d": 1.19, "g": 0.0, "vss": 0.0},
                      "nbias", "s1", Summary())
    assert summary.violations == []
    assert summary.worst_pair == pytest.approx(1.19)


def test_gate_to_drain_of_pmos_counts_with_either_sign():
    device = lv("xdut.m2", "d", "g", "s", "s", model="sg13_lv_pmos")
    summary = examine([device], {"d": 0.0, "g": 1.3, "s": 1.3}, "nbias", "s1", Summary())
    kinds = {v.text.split()[1] for v in summary.violations}
    assert {"d-g", "d-s", "d-b"} <= kinds
    summary = examine([device], {"d": 1.3, "g": 0.0, "s": 0.6}, "nbias", "s1", Summary())
    assert summary.worst_pair == pytest.approx(1.3)


def test_worst_pair_in_both_orders():
    first = lv("xdut.ma", "a", "vss", "vss", "vss")
    second = lv("xdut.mb", "b", "vss", "vss", "vss")
    voltages = {"a": 1.0, "b": 1.1, "vss": 0.0}
    for order in ([first, second], [second, first]):
        summary = examine(order, voltages, "nbias", "s1", Summary())
        assert summary.worst_pair == pytest.approx(1.1)
        assert summary.worst_pair_where.startswith("xdut.mb")


def test_worst_pair_across_states_in_both_orders():
    device = lv("xdut.m1", "d", "vss", "vss", "vss")
    for values in ((1.25, 1.30), (1.30, 1.25)):
        summary = Summary()
        for index, value in enumerate(values):
            examine([device], {"d": value, "vss": 0.0}, "nbias", "s%d" % index, summary)
        kept = worst_each(summary.violations)
        assert len(kept) == 1
        assert kept[0].value == pytest.approx(1.30)


# ---------------------------------------------------------------------------
# Two-level tails
# ---------------------------------------------------------------------------
def test_tail_below_minimum_is_flagged():
    tail = lv("xdut.mt", "t", "nbias", "vss", "vss")
    summary = examine([tail], {"t": 0.24, "nbias": 0.65, "vss": 0.0}, "nbias", "s1", Summary())
    assert [v.kind for v in summary.violations] == ["tail"]
    assert summary.tail_vds == pytest.approx(0.24)


def test_tail_above_minimum_passes_and_off_states_are_skipped():
    tail = lv("xdut.mt", "t", "nbias", "vss", "vss")
    summary = examine([tail], {"t": 0.26, "nbias": 0.65, "vss": 0.0}, "nbias", "s1", Summary())
    assert summary.violations == []
    summary = examine([tail], {"t": 0.05, "nbias": 0.1, "vss": 0.0}, "nbias", "s1", Summary(),
                      tails_on=False)
    assert summary.violations == [] and math.isinf(summary.tail_vds)


def test_tightest_tail_in_both_orders():
    first = lv("xdut.ta", "a", "nbias", "vss", "vss")
    second = lv("xdut.tb", "b", "nbias", "vss", "vss")
    voltages = {"a": 0.40, "b": 0.30, "nbias": 0.65, "vss": 0.0}
    for order in ([first, second], [second, first]):
        summary = examine(order, voltages, "nbias", "s1", Summary())
        assert summary.tail_vds == pytest.approx(0.30)
        assert summary.tail_where.startswith("xdut.tb")
    for values in ((0.20, 0.10), (0.10, 0.20)):
        summary = Summary()
        for index, value in enumerate(values):
            examine([first], {"a": value, "nbias": 0.65, "vss": 0.0}, "nbias", "s%d" % index, summary)
        assert worst_each(summary.violations)[0].value == pytest.approx(0.10)


def test_gate_off_nbias_is_no_tail():
    switch = lv("xdut.ms", "a", "other", "vss", "vss")
    summary = examine([switch], {"a": 0.1, "other": 0.65, "vss": 0.0}, "nbias", "s1", Summary())
    assert summary.violations == []


# ---------------------------------------------------------------------------
# HBT base-collector
# ---------------------------------------------------------------------------
def test_forward_vbc_above_limit_is_flagged():
    summary = examine([hbt("xdut.q1", "c", "b", "e")], {"c": 1.0, "b": 1.31, "e": 0.4},
                      "nbias", "s1", Summary())
    assert [v.kind for v in summary.violations] == ["vbc"]
    assert summary.vbc == pytest.approx(0.31)


def test_forward_vbc_below_limit_and_reverse_pass():
    for collector in (1.01, 2.5):
        summary = examine([hbt("xdut.q1", "c", "b", "e")], {"c": collector, "b": 1.3, "e": 1.0},
                          "nbias", "s1", Summary())
        assert summary.violations == []
    assert summary.vbc == pytest.approx(-1.2)


def test_largest_vbc_in_both_orders():
    first = hbt("xdut.qa", "ca", "b", "e")
    second = hbt("xdut.qb", "cb", "b", "e")
    voltages = {"ca": 1.2, "cb": 1.1, "b": 1.3, "e": 0.4}
    for order in ([first, second], [second, first]):
        summary = examine(order, voltages, "nbias", "s1", Summary())
        assert summary.vbc == pytest.approx(0.2)
        assert summary.vbc_where.startswith("xdut.qb")


def test_missing_node_raises():
    with pytest.raises(CheckError):
        examine([hbt("xdut.q1", "c", "b", "e")], {"c": 1.0, "e": 0.4}, "nbias", "s1", Summary())


# ---------------------------------------------------------------------------
# HBT collector-emitter
# ---------------------------------------------------------------------------
def test_vce_above_limit_is_flagged():
    summary = examine([hbt("xdut.q1", "c", "b", "e")], {"c": 2.0, "b": 1.0, "e": 0.1},
                      "nbias", "s1", Summary())
    assert [(v.device, v.kind) for v in summary.violations] == [("xdut.q1", "vce")]
    assert summary.violations[0].value == pytest.approx(1.9)
    assert summary.vce == pytest.approx(1.9)
    assert "VCE 1.900 V above 1.60 V [s1]" in summary.violations[0].text


def test_vce_below_limit_passes():
    summary = examine([hbt("xdut.q1", "c", "b", "e")], {"c": 1.79, "b": 1.0, "e": 0.2},
                      "nbias", "s1", Summary())
    assert summary.violations == []
    assert summary.vce == pytest.approx(1.59)


def test_vce_takes_collector_minus_emitter():
    voltages = {"c": 0.1, "b": 0.05, "e": 2.0}
    summary = examine([hbt("xdut.q1", "c", "b", "e")], voltages, "nbias", "s1", Summary())
    assert summary.vce == pytest.approx(-1.9)
    assert [v.kind for v in summary.violations] == []
    summary = examine([hbt("xdut.q1", "e", "b", "c")], voltages, "nbias", "s1", Summary())
    assert summary.vce == pytest.approx(1.9)
    assert [v.kind for v in summary.violations] == ["vce"]


def test_largest_vce_in_both_orders():
    first = hbt("xdut.qa", "ca", "b", "e")
    second = hbt("xdut.qb", "cb", "b", "e")
    voltages = {"ca": 1.3, "cb": 1.5, "b": 0.9, "e": 0.0}
    for order in ([first, second], [second, first]):
        summary = examine(order, voltages, "nbias", "s1", Summary())
        assert summary.vce == pytest.approx(1.5)
        assert summary.vce_where.startswith("xdut.qb")


def test_largest_vce_across_states_in_both_orders():
    device = hbt("xdut.q1", "c", "b", "e")
    for values in ((1.7, 1.9), (1.9, 1.7)):
        summary = Summary()
        for index, value in enumerate(values):
            examine([device], {"c": value, "b": 0.9, "e": 0.0}, "nbias", "s%d" % index, summary)
        kept = worst_each(summary.violations)
        assert [(v.kind, round(v.value, 3)) for v in kept] == [("vce", 1.9)]
        assert summary.vce == pytest.approx(1.9)


def test_hbt_without_emitter_raises():
    with pytest.raises(CheckError):
        examine([hbt("xdut.q1", "c", "b", "e")], {"c": 1.0, "b": 0.9}, "nbias", "s1", Summary())
    with pytest.raises(CheckError):
        examine([Device("xdut.q1", "npn13g2", ("c", "b"))], {"c": 1.0, "b": 0.9}, "nbias", "s1", Summary())


def injected_root(tmp_path, volts):
    """A project folder whose bias cell holds an HBT at the given VCE."""
    cells = tmp_path / "build" / "cells"
    cells.mkdir(parents=True)
    text = (CASES / "bias_vce.spice").read_text()
    assert "vhigh chigh vss 1.9" in text
    (cells / "bias.spice").write_text(text.replace("vhigh chigh vss 1.9", "vhigh chigh vss %g" % volts))
    return tmp_path


def run_injected(tmp_path, monkeypatch, volts):
    root = injected_root(tmp_path, volts)
    real = dc_levels.run_cell
    monkeypatch.setattr(dc_levels, "run_cell", lambda *args, **kwargs: real(*args, root=root))
    return dc_levels.main(["--cells", "bias", "--corners", "slow_cold", "fast_cold",
                           "--workdir", str(tmp_path / "work"), "--jobs", "1"])


def test_injected_vce_fails_the_check(tmp_path, monkeypatch, capsys):
    assert os.environ.get("PDK_ROOT"), "the DC level check needs PDK_ROOT"
    assert run_injected(tmp_path, monkeypatch, 1.9) == 1
    out = capsys.readouterr().out
    for corner in ("slow_cold", "fast_cold"):
        assert "VIOLATION bias %s: xdut.xq1 VCE 1.900 V above 1.60 V" % corner in out
        assert [line.split()[-1] for line in out.splitlines() if line.startswith("bias ") and corner in line] \
            == ["FAIL"]
    assert "xdut.xq2" not in out
    assert [line.split()[3] for line in out.splitlines() if line.startswith("largest VCE bias")] == ["1.900"]


def test_injected_vce_below_limit_passes(tmp_path, monkeypatch, capsys):
    assert os.environ.get("PDK_ROOT"), "the DC level check needs PDK_ROOT"
    assert run_injected(tmp_path, monkeypatch, 1.5) == 0
    out = capsys.readouterr().out
    assert "VIOLATION" not in out
    assert [line.split()[3] for line in out.splitlines() if line.startswith("largest VCE bias")] == ["1.500"]


# ---------------------------------------------------------------------------
# Operating point output
# ---------------------------------------------------------------------------
def test_raw_is_read():
    voltages = parse_raw(raw_text({"v(xdut.a)": 1.5, "v(mark)": 3.0, "i(vvcc)": -1e-3}))
    assert voltages["xdut.a"] == pytest.approx(1.5)
    assert voltages["mark"] == pytest.approx(3.0)
    assert "i(vvcc)" not in voltages and "vvcc" not in voltages


@pytest.mark.parametrize("text", [
    "",
    "Error: no such vector\n",
    raw_text({"v(a)": 1.0, "v(b)": 2.0}).replace("\t2.0\n", ""),
    raw_text({"v(a)": 1.0, "v(b)": 2.0}).replace("2.0", "two"),
    raw_text({"v(a)": 1.0, "v(b)": float("nan")}),
])
def test_garbled_or_missing_raw_raises(text):
    with pytest.raises(CheckError):
        parse_raw(text)


# ---------------------------------------------------------------------------
# Netlists, corners and fixtures
# ---------------------------------------------------------------------------
NETLIST = """
.subckt inner a b vss
XM1 a b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XQ1 a b mid vss npn13G2 Nx=1
+ le=0.9u
.ends
.subckt outer p q vss
Xi1 p n vss inner
Xi2 n q vss inner $ second copy
.ends
"""


def test_flatten_uses_ngspice_names():
    devices = dc_levels.flatten(dc_levels.parse_subckts(NETLIST), [("xdut", ("x", "y", "vss"), "outer")])
    names = {d.name: d.nodes for d in devices}
    assert names["xdut.xi1.xm1"] == ("x", "xdut.n", "vss", "vss")
    assert names["xdut.xi2.xq1"] == ("xdut.n", "y", "xdut.xi2.mid", "vss")


SCALED = """
.subckt scaled a b vss units=4
XM1 a b vss vss sg13_lv_nmos w=10u l=0.3u ng=2 m={units}
XR1 a b vss rppd w=1e-6 l=1.68e-6 m={units} b=0
.ends
.subckt rank x y vss
Xs1 x y vss scaled units=1
Xs2 y x vss scaled
.ends
"""


def test_subcircuit_parameters_are_not_ports():
    subckts = dc_levels.parse_subckts(SCALED)
    assert subckts["scaled"][0] == ("a", "b", "vss")
    devices = dc_levels.flatten(subckts, [("xdut", ("p", "q", "vss"), "rank")])
    names = {d.name: d.nodes for d in devices}
    assert names["xdut.xs1.xm1"] == ("p", "q", "vss", "vss")
    assert names["xdut.xs2.xr1"] == ("q", "p", "vss")


def test_unknown_subcircuit_and_port_count_raise():
    subckts = dc_levels.parse_subckts(NETLIST + ".subckt bad a\nXu a nowhere_cell\n.ends\n")
    with pytest.raises(CheckError):
        dc_levels.flatten(subckts, [("xdut", ("x",), "bad")])
    with pytest.raises(CheckError):
        dc_levels.flatten(subckts, [("xdut", ("x", "y"), "outer")])


def test_missing_netlist_raises(tmp_path):
    (tmp_path / "build" / "cells").mkdir(parents=True)
    with pytest.raises(CheckError, match="vtoi netlist missing"):
        dc_levels.resolve_netlists("vtoi", tmp_path)


def test_corners_and_header():
    corners = dc_levels.load_corners()
    assert corners["typical"]["res"] == "typ" and corners["slow_cold"]["res"] == "wcs"
    assert corners["fast_cold"]["vcc"] == pytest.approx(2.625)
    header = dc_levels.model_header(corners["slow_cold"], "/pdk")
    assert "cornerMOSlv.lib mos_ss" in header and "cornerHBT.lib hbt_wcs" in header
    assert "cornerDIO.lib dio_ss" in header and ".temp -20" in header
    assert ".param vcc=2.375" in header and ".param vdd=1.14" in header


def test_data_levels_and_state_count():
    states = fixtures.states("sxor", 2.5, 1.2)
    assert len(states) == 8
    label, en, values = states[0]
    assert en == 1 and values["v_en"] == pytest.approx(1.2)
    assert values["v_a_p"] == pytest.approx(2.5) and values["v_a_n"] == pytest.approx(2.2)
    assert {s[1] for s in states} == {0, 1}


def test_every_library_cell_with_an_hbt_has_a_fixture():
    import tomllib
    with open(ROOT / "signoff" / "remcdr.toml", "rb") as handle:
        library = tomllib.load(handle)["library"]
    assert library["cells"]
    for cell in library["cells"]:
        source = ROOT / "cells" / (cell + ".sch")
        if not source.is_file():
            source = ROOT / "netlist" / (cell + ".spice")
        assert source.is_file(), cell
        if "npn13g2" in source.read_text().lower():
            assert cell in fixtures.CELLS, cell
    assert {"vco_core", "pd_core", "bias"} <= set(fixtures.CELLS)


def test_vco_core_states():
    states = fixtures.states("vco_core", 2.5, 1.2)
    assert len(states) == 2 * 2 * 4
    assert {s[2]["v_ctrl"] for s in states} == {0.3, 0.9}
    assert all(sum(s[2]["v_band%d" % bit] > 0 for bit in range(3)) <= 1 for s in states)


def test_side_inputs_move_alone():
    states = fixtures.states("vtoi", 2.5, 1.2)
    assert len(states) == 2 * 8 * 4
    both = [s for s in states if "acq_up=1" in s[0] and "acq_dn=1" in s[0]]
    assert both == []


def test_limit_follows_a_supply_above_rating():
    device = lv("xdut.mi", "out", "in", "vss", "vss")
    summary = examine([device], {"out": 0.0, "in": 1.26, "vss": 0.0}, "nbias", "s1", Summary(),
                      lv_limit=1.261)
    assert summary.violations == []
    summary = examine([device], {"out": 0.0, "in": 1.27, "vss": 0.0}, "nbias", "s1", Summary(),
                      lv_limit=1.261)
    assert {v.text.split()[1] for v in summary.violations} == {"d-g", "g-s", "g-b"}


def test_merge_keeps_worst_in_both_orders():
    high = Summary(worst_pair=1.1, worst_pair_where="a", tail_vds=0.3, tail_where="a", vbc=0.2, vbc_where="a",
                   vce=1.2, vce_where="a")
    low = Summary(worst_pair=0.9, worst_pair_where="b", tail_vds=0.5, tail_where="b", vbc=0.25, vbc_where="b",
                  vce=1.4, vce_where="b")
    for order in ([high, low], [low, high]):
        total = dc_levels.merge(order)
        assert (total.worst_pair, total.tail_vds, total.vbc, total.vce) == (1.1, 0.3, 0.25, 1.4)
        assert (total.worst_pair_where, total.tail_where, total.vbc_where, total.vce_where) == ("a", "a", "b", "b")


# ---------------------------------------------------------------------------
# Listed misses
# ---------------------------------------------------------------------------
PENDING = ("# comment\n"
           "dc_levels:ctle:slow_cold:xdut.xq5:vbc   0.431  stage 2 input pair, full static input\n"
           "remcdr:spec:prbs_errors                 not met at the slow corners yet\n")


def test_listed_misses_read(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text(PENDING)
    assert dc_levels.listed_misses(pending) == {("ctle", "slow_cold", "xdut.xq5", "vbc"): pytest.approx(0.431)}


def test_listed_vce_miss_read(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("dc_levels:bias:fast_cold:xdut.xq21:vce   2.103  reference transistor above vce_max\n")
    assert dc_levels.listed_misses(pending) == {("bias", "fast_cold", "xdut.xq21", "vce"): pytest.approx(2.103)}


def test_listed_misses_missing_file(tmp_path):
    assert dc_levels.listed_misses(tmp_path / "none") == {}


@pytest.mark.parametrize("row", ["dc_levels:cml_latch:fast_cold   VBC 0.35 V forward\n",
                                 "dc_levels:ctle:slow_cold:xdut.xq5:vbc\n",
                                 "dc_levels:ctle:slow_cold:xdut.xq5:vbc   high  no number\n",
                                 "dc_levels:ctle:slow_cold:xdut.xq5:vbc   0.431\n",
                                 "dc_levels:ctle:slow_cold:xdut.xq5:gain  0.431  unknown kind\n",
                                 "dc_levels:ctle:slow_cold:xdut.xq5:vbc   nan  not a value\n"])
def test_listed_misses_garbled(tmp_path, row):
    pending = tmp_path / "pending"
    pending.write_text(row)
    with pytest.raises(dc_levels.CheckError):
        dc_levels.listed_misses(pending)


def listed_ctle():
    return {("ctle", "slow_cold", "xdut.xq5", "vbc"): 0.431}


def ctle_violations(*extra):
    summary = examine([hbt("xdut.xq5", "c5", "b5", "e")], {"c5": 1.95, "b5": 2.381, "e": 1.4},
                      "nbias", "s1", Summary())
    for device, voltages in extra:
        examine([device], voltages, "nbias", "s2", summary)
    return summary.violations


def test_listed_miss_alone_is_listed():
    unlisted, keys = dc_levels.classify("ctle", "slow_cold", ctle_violations(), listed_ctle())
    assert unlisted == [] and keys == {("ctle", "slow_cold", "xdut.xq5", "vbc")}


def test_new_violations_in_a_listed_cell_fail():
    pair = (lv("xdut.xm9", "d9", "g9", "vss", "vss"), {"d9": 1.9, "g9": 0.0, "vss": 0.0})
    junction = (hbt("xdut.xq7", "c7", "b7", "e7"), {"c7": 1.0, "b7": 1.9, "e7": 1.0})
    unlisted, keys = dc_levels.classify("ctle", "slow_cold", ctle_violations(pair, junction), listed_ctle())
    assert {(v.device, v.kind) for v in unlisted} == {("xdut.xm9", "pair"), ("xdut.xq7", "vbc")}


def test_injected_vce_in_a_listed_cell_fails():
    high = (hbt("xdut.xq8", "c8", "b8", "e8"), {"c8": 2.0, "b8": 1.0, "e8": 0.1})
    unlisted, keys = dc_levels.classify("ctle", "slow_cold", ctle_violations(high), listed_ctle())
    assert [(v.device, v.kind, round(v.value, 3)) for v in unlisted] == [("xdut.xq8", "vce", 1.9)]
    assert keys == {("ctle", "slow_cold", "xdut.xq5", "vbc")}


def test_listed_device_getting_worse_fails():
    worse = (hbt("xdut.xq5", "c5", "b5", "e"), {"c5": 1.9, "b5": 2.381, "e": 1.4})
    unlisted, _ = dc_levels.classify("ctle", "slow_cold", ctle_violations(worse), listed_ctle())
    assert [(v.device, round(v.value, 3)) for v in unlisted] == [("xdut.xq5", 0.481)]


def test_listed_row_of_another_corner_or_cell_does_not_cover():
    violations = ctle_violations()
    for cell, corner in (("ctle", "fast_cold"), ("lim_buf", "slow_cold")):
        unlisted, keys = dc_levels.classify(cell, corner, violations, listed_ctle())
        assert len(unlisted) == 1 and keys == set()


# ---------------------------------------------------------------------------
# Crossed corners
# ---------------------------------------------------------------------------
def test_crossed_corner_by_name_and_by_values():
    import corners
    name, corner = corners.parse("pass_fast")
    assert (corner["process"], corner["res"], corner["hbt"], corner["vcc"]) == ("ss", "bcs", "wcs", 2.375)
    name, corner = corners.parse("hot=ff,bcs,bcs,bcs,1.14,2.375,110")
    assert name == "hot" and corner["temp"] == pytest.approx(110.0)
    header = dc_levels.model_header(corner, "/pdk")
    assert "mos_ff" in header and "res_bcs" in header and ".temp 110" in header


@pytest.mark.parametrize("text", ["nokit", "hot=ff,bcs,bcs", "hot=xx,bcs,bcs,bcs,1.14,2.375,110",
                                  "hot=ff,bcs,bcs,bcs,low,2.375,110"])
def test_bad_corner_option_fails(text):
    import corners
    with pytest.raises(ValueError):
        corners.parse(text)
