# ---------------------------------------------------------------------------
# test_power.py : supply split, current reading and sums of the power check
# ---------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "check"))
import power  # noqa: E402
from power import Block, PowerError  # noqa: E402

VOLTS = {"vcc": 2.5, "vdd": 1.2}

LEVELS = """
.subckt top in out vcc vdd vss
xa in mid vcc vss stage $ first
xb mid out vcc vdd vss pair units=2
+ m=1
xw mid vss cparasitic C=5f
.ends top
.subckt pair in out vcc vdd vss
xp in inner vcc vdd vss stage2
xq inner out vcc vss stage
.ends pair
"""


# ---------------------------------------------------------------------------
# Level netlists and supplies
# ---------------------------------------------------------------------------
def split(levels=("top", "pair")):
    old = power.LEVELS
    power.LEVELS = levels
    try:
        subckts = power.read_subckts(LEVELS)
        return power.flatten(subckts, "top", ["a", "b", "vcc", "vdd", "vss"])
    finally:
        power.LEVELS = old


def test_levels_flatten_with_prefixed_inner_nets():
    lines = split()
    assert lines == ["xa a mid vcc vss stage",
                     "xb_xp mid xb_inner vcc vdd vss stage2",
                     "xb_xq xb_inner b vcc vss stage",
                     "xw mid vss cparasitic C=5f"]


def test_a_leaf_keeps_its_parameters():
    lines = split(levels=("top",))
    assert "xb mid b vcc vdd vss pair units=2 m=1" in lines


def test_each_cell_gets_its_own_supplies():
    lines, counts = power.own_supplies(split())
    assert lines[0] == "xa a mid vcc_stage vss stage"
    assert lines[1] == "xb_xp mid xb_inner vcc_stage2 vdd_stage2 vss stage2"
    assert lines[2] == "xb_xq xb_inner b vcc_stage vss stage"
    assert lines[3] == "xw mid vss cparasitic C=5f"
    assert counts == {"stage": 2, "stage2": 1}
    assert power.supply_nets(lines) == [("vcc", "stage"), ("vcc", "stage2"), ("vdd", "stage2")]


def test_wrong_port_count_fails():
    subckts = power.read_subckts(LEVELS)
    with pytest.raises(PowerError, match="ports"):
        power.flatten(subckts, "top", ["a", "b", "vcc"])


def test_missing_level_fails():
    with pytest.raises(PowerError, match="no .subckt"):
        power.flatten(power.read_subckts(LEVELS), "lane", [])


def test_level_with_a_device_line_fails():
    with pytest.raises(PowerError, match="not an instance"):
        power.read_subckts(".subckt top a vss\nr1 a vss 1k\n.ends\n")


def test_lane_deck_leaves_no_block_on_the_shared_supply():
    inputs = {"levels": ROOT / "netlist", "header": "h.spice", "cells": "c.spice", "vcc": 2.5, "vdd": 1.2}
    text, nets, counts = power.op_deck(inputs, 1.1)
    assert counts["cml2cmos"] == 9 and counts["ctle"] == 2 and counts["vco_core"] == 1
    assert ("vdd", "cml2cmos") in nets and ("vcc", "pd_core") in nets
    instances = [line.split() for line in text.splitlines() if line.startswith("x")]
    assert not any(word in ("vcc", "vdd") for words in instances for word in words)


# ---------------------------------------------------------------------------
# Printed operating point
# ---------------------------------------------------------------------------
NETS = [("vcc", "ctle"), ("vdd", "ctle"), ("vcc", "pd_core")]
PRINTED = """Operating point
i_vcc_ctle = 6.000000e-03
i_vdd_ctle = -1.00000e-12
i_vcc_pd_core = 4.36e-02
"""


def test_currents_read_with_leakage_clipped():
    currents = power.read_currents(PRINTED, NETS)
    assert currents[("vcc", "ctle")] == pytest.approx(6e-3)
    assert currents[("vcc", "pd_core")] == pytest.approx(43.6e-3)
    assert currents[("vdd", "ctle")] == 0.0


def test_missing_current_fails():
    with pytest.raises(PowerError, match="i_vcc_pd_core"):
        power.read_currents(PRINTED.replace("i_vcc_pd_core = 4.36e-02\n", ""), NETS)


def test_garbled_current_fails():
    with pytest.raises(PowerError, match="reads"):
        power.read_currents(PRINTED.replace("4.36e-02", "4.36e-0x2"), NETS)


def test_current_printed_twice_fails():
    with pytest.raises(PowerError, match="twice"):
        power.read_currents(PRINTED + "i_vcc_ctle = 1e-3\n", NETS)


def test_current_into_a_supply_fails():
    with pytest.raises(PowerError, match="returns"):
        power.read_currents(PRINTED.replace("6.000000e-03", "-2e-3"), NETS)


# ---------------------------------------------------------------------------
# Mean of a transient current
# ---------------------------------------------------------------------------
def test_mean_of_a_square_wave():
    t = np.linspace(0.0, 4e-9, 4001)
    current = np.where((t % 1e-9) < 0.25e-9, 8e-3, 0.0)
    assert power.mean_current(t, current, 0.0, 4e-9) == pytest.approx(2e-3, rel=0.01)


def test_mean_of_a_ramp_over_a_window():
    t = np.array([0.0, 1.0, 2.0])
    assert power.mean_current(t, t * 1e-3, 1.0, 2.0) == pytest.approx(1.5e-3)
    assert power.mean_current(t, t * 1e-3, 0.5, 1.0) == pytest.approx(0.75e-3)


@pytest.mark.parametrize("start, stop", [(-1.0, 1.0), (0.5, 3.0), (1.0, 1.0)])
def test_window_outside_the_run_fails(start, stop):
    t = np.array([0.0, 1.0, 2.0])
    with pytest.raises(PowerError, match="window"):
        power.mean_current(t, t, start, stop)


def test_garbled_waveform_fails():
    with pytest.raises(PowerError):
        power.mean_current(np.array([0.0, 1.0, 1.0]), np.array([1.0, 2.0, 3.0]), 0.0, 1.0)
    with pytest.raises(PowerError):
        power.mean_current(np.array([0.0, 1.0]), np.array([1.0, math.nan]), 0.0, 1.0)


# ---------------------------------------------------------------------------
# Rows and sums
# ---------------------------------------------------------------------------
def op_currents():
    currents = {(supply, cell): 0.0 for cell in power.ORDER[:-1] for supply in ("vcc",)}
    currents[("vcc", "pd_core")] = 40e-3
    currents[("vcc", "cml2cmos")] = 9e-3
    currents[("vdd", "cml2cmos")] = 1e-3
    currents[("vcc", "vco_core")] = 8e-3
    return currents


def test_rows_take_the_converters_vdd_and_the_deserialiser_from_the_transient():
    cmos = {"iconv_vdd": 3e-3, "ideser": 5e-3, "iconv_vcc": 9e-3}
    counts = dict.fromkeys(power.ORDER, 1)
    counts["cml2cmos"] = 9
    rows = power.blocks_of(op_currents(), counts, cmos)
    by_cell = {row.cell: row for row in rows}
    assert [row.cell for row in rows] == list(power.ORDER)
    assert by_cell["cml2cmos"].currents == {"vcc": 9e-3, "vdd": 3e-3}
    assert by_cell["cml2cmos"].count == 9
    assert by_cell["deser_1to8"].currents == {"vdd": 5e-3}


def test_missing_block_fails():
    currents = op_currents()
    del currents[("vcc", "vco_core")]
    with pytest.raises(PowerError, match="vco_core"):
        power.blocks_of(currents, dict.fromkeys(power.ORDER, 1), {"iconv_vdd": 0.0, "ideser": 0.0})


def test_missing_count_fails():
    with pytest.raises(PowerError, match="count"):
        power.blocks_of(op_currents(), {}, {"iconv_vdd": 0.0, "ideser": 0.0})


def test_known_totals():
    blocks = [Block("pd_core", 1, {"vcc": 40e-3}),
              Block("cml2cmos", 9, {"vcc": 10e-3, "vdd": 5e-3}),
              Block("vco_core", 1, {"vcc": 8e-3}),
              Block("deser_1to8", 1, {"vdd": 8e-3})]
    figures = power.totals(blocks, VOLTS)
    assert figures["total_mw"] == pytest.approx(100 + 25 + 6 + 20 + 9.6)
    assert figures["total_pj_per_bit"] == pytest.approx(160.6e-3 / 16e9 * 1e12)
    assert figures["lane_pj_per_bit"] == pytest.approx(131e-3 / 16e9 * 1e12)
    assert figures["vco_pj_per_bit"] == pytest.approx(1.25)
    assert figures["deser_pj_per_bit"] == pytest.approx(0.6)


def test_supplies_are_not_swapped():
    blocks = [Block("cml2cmos", 1, {"vcc": 10e-3, "vdd": 1e-3})]
    assert power.totals(blocks, VOLTS)["total_mw"] == pytest.approx(26.2)
    assert power.totals(blocks, {"vcc": 1.2, "vdd": 2.5})["total_mw"] == pytest.approx(14.5)


def test_missing_supply_voltage_fails():
    with pytest.raises(PowerError, match="vdd"):
        power.totals([Block("deser_1to8", 1, {"vdd": 8e-3})], {"vcc": 2.5})


def test_table_sums_its_columns():
    blocks = [Block("pd_core", 1, {"vcc": 40e-3}), Block("deser_1to8", 1, {"vdd": 8e-3}, "transient")]
    text, figures = power.table(blocks, VOLTS)
    last = text.splitlines()[-1].split()
    assert last == ["total", "40.000", "8.000", "109.60"]
    assert figures["total_mw"] == pytest.approx(109.6)


# ---------------------------------------------------------------------------
# pd_core netlist kind
# ---------------------------------------------------------------------------
def test_core_kind():
    schematic = ".subckt pd_core a vss\nxl a b vss cml_latch\n.ends\n"
    extracted = ".subckt pd_core a vss\nX0 a vss vss rppd l=1u w=1u b=0\n.ends\n"
    assert power.core_netlist(schematic) == "schematic"
    assert power.core_netlist(extracted) == "extracted core"
    with pytest.raises(PowerError, match="pd_core"):
        power.core_netlist(".subckt other a\n.ends\n")
