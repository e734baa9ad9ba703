# ---------------------------------------------------------------------------
# test_thermal.py : npn13G2 temperature rise by fixed point
# ---------------------------------------------------------------------------
import math
import os
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench"))

import thermal  # noqa: E402
from thermal import ThermalError  # noqa: E402

RTH_NX1 = 3260 * 4 ** 0.9          # K/W, kit rth of an npn13G2 with Nx=1
RTH_NX4 = 3260.0


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    return pathlib.Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def one_device_folder(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "header.spice").write_text(f".lib {kit_models() / 'cornerHBT.lib'} hbt_typ\n.temp 25\n")
    return tmp_path


ONE_DEVICE = """* two npn13G2 at fixed bias
.include "header.spice"
vc c 0 1.5
vb b 0 0.9
vb4 b4 0 0.88
xq1 c b 0 0 npn13G2 Nx=1
xq4 c b4 0 0 npn13G2 Nx=4 selft=1 dtemp=5
.control
op
.endc
.end
"""


# ---------------------------------------------------------------------------
# Fixed point
# ---------------------------------------------------------------------------
def linear_power(base, slope):
    """Power rising linearly with the device's own rise: P = P0 (1 + a dT)."""
    return lambda rise: {path: base[path] * (1 + slope[path] * rise[path]) for path in base}


def test_fixed_point_of_a_known_linear_device():
    resistance = {"xa": RTH_NX1, "xb": RTH_NX4}
    base = {"xa": 2e-3, "xb": 4e-3}
    slope = {"xa": 0.02, "xb": -0.01}
    rise, steps, change = thermal.settle(linear_power(base, slope), resistance)
    for path in resistance:
        expected = resistance[path] * base[path] / (1 - resistance[path] * base[path] * slope[path])
        assert rise[path] == pytest.approx(expected, abs=thermal.TOLERANCE)
    assert rise["xa"] == pytest.approx(41.59, abs=0.05)
    assert rise["xb"] == pytest.approx(11.54, abs=0.05)
    assert steps <= 5
    assert change <= thermal.TOLERANCE


def test_fixed_point_without_feedback_is_rth_times_power():
    rise, steps, _ = thermal.settle(lambda rise: {"xq1": 1e-3}, {"xq1": RTH_NX1})
    assert rise["xq1"] == pytest.approx(RTH_NX1 * 1e-3, rel=1e-12)
    assert steps == 2


def test_runaway_does_not_settle():
    resistance = {"xq1": RTH_NX1}
    with pytest.raises(ThermalError, match="not settled in 10 steps"):
        thermal.settle(linear_power({"xq1": 2e-3}, {"xq1": 0.1}), resistance)


def test_too_few_steps_fail():
    resistance = {"xq1": RTH_NX1}
    with pytest.raises(ThermalError, match="not settled in 1 steps"):
        thermal.settle(linear_power({"xq1": 2e-3}, {"xq1": 0.0}), resistance, steps=1)


def test_non_finite_power_fails():
    with pytest.raises(ThermalError, match="not finite"):
        thermal.settle(lambda rise: {"xq1": math.nan}, {"xq1": RTH_NX1})


# ---------------------------------------------------------------------------
# Printed operating point
# ---------------------------------------------------------------------------
class FakeCard:
    element = "qnpn13g2"


PATHS = ["xq1", "xfront.xlim.xq3"]
GOOD_LOG = """Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
@q.xq1.qnpn13g2[p] = 2.401779e-03
@q.xq1.qnpn13g2[area] = 1.000000e+00
@q.xfront.xlim.xq3.qnpn13g2[p] = 1.25e-03
@q.xfront.xlim.xq3.qnpn13g2[area] = 5.000000e-01
"""


def test_powers_are_read_by_path_over_the_area():
    powers = thermal.read_powers(GOOD_LOG, PATHS, FakeCard())
    assert powers == {"xq1": pytest.approx(2.401779e-3), "xfront.xlim.xq3": pytest.approx(2.5e-3)}


@pytest.mark.parametrize("log, message", [
    (GOOD_LOG.replace("@q.xfront.xlim.xq3.qnpn13g2[p] = 1.25e-03\n", ""), "no p printed"),
    (GOOD_LOG.replace("@q.xq1.qnpn13g2[area] = 1.000000e+00\n", ""), "no area printed"),
    (GOOD_LOG.replace("1.25e-03", "1.25e-0x"), "not a number"),
    (GOOD_LOG.replace("1.25e-03", "nan"), "is nan"),
    (GOOD_LOG.replace("5.000000e-01", "0.0"), "area of"),
    (GOOD_LOG + "@q.xq1.qnpn13g2[p] = 2.4e-03\n", "printed twice"),
    ("", "no p printed"),
])
def test_garbled_listing_fails(log, message):
    with pytest.raises(ThermalError, match=message):
        thermal.read_powers(log, PATHS, FakeCard())


# ---------------------------------------------------------------------------
# Netlist handling
# ---------------------------------------------------------------------------
NESTED = """* nested cells
.subckt stage in out vcc vss
XQ1 out in e vss npn13G2 Nx=2
XQ2 vcc out
+ e2 vss npn13G2 Nx=1
.ends stage
.subckt pair a b vcc vss
xs1 a mid vcc vss stage
xs2 mid b vcc vss stage
XCw mid vss cparasitic C={2f + 1f}
.ends pair
xtop in out vcc 0 pair
"""


def test_every_instance_path_of_a_shared_cell():
    found = thermal.devices(thermal.logical_lines(NESTED))
    assert sorted(found) == ["xtop.xs1.xq1", "xtop.xs1.xq2", "xtop.xs2.xq1", "xtop.xs2.xq2"]
    assert found["xtop.xs2.xq1"]["nx"] == "2"
    assert thermal.instance_count(thermal.logical_lines(NESTED)) == 2



def test_a_cell_defined_twice_counts_every_line():
    repeated = NESTED.replace(".subckt pair", ".subckt stage in out vcc vss\nXQ1 out in e vss npn13G2 Nx=2\n"
                                              "XQ2 vcc out e2 vss npn13G2 Nx=1\n.ends stage\n.subckt pair", 1)
    lines = thermal.logical_lines(repeated)
    assert thermal.instance_count(lines) == 4
    assert len(thermal.devices(lines)) == 4

def test_kit_thermal_resistance_scales_with_nx():
    card = thermal.model_card([(kit_models() / "cornerHBT.lib", "hbt_typ")])
    assert card.resistance({"nx": "1"}) == pytest.approx(RTH_NX1, rel=1e-9)
    assert card.resistance({"nx": "4"}) == pytest.approx(RTH_NX4, rel=1e-9)
    assert card.resistance({"nx": "4", "selft": "0"}) == pytest.approx(RTH_NX4, rel=1e-9)
    assert card.element == "qnpn13g2"


def test_mismatch_card_gives_the_same_rth():
    card = thermal.model_card([(kit_models() / "cornerHBT.lib", "hbt_typ_mismatch")])
    assert card.resistance({"nx": "2"}) == pytest.approx(3260 * 2 ** 0.9, rel=1e-9)


def test_multiplied_instance_fails():
    card = thermal.model_card([(kit_models() / "cornerHBT.lib", "hbt_typ")])
    with pytest.raises(ThermalError, match="m=2"):
        card.resistance({"nx": "1", "m": "2"})


def test_unknown_model_section_fails():
    with pytest.raises(ThermalError, match="no npn13g2"):
        thermal.model_card([(kit_models() / "cornerHBT.lib", "hbt_nokit")])


@pytest.mark.parametrize("expression", ["3*exp(Nx)", "3*Ny", "3*(Nx"])
def test_unreadable_expression_fails(expression):
    with pytest.raises(ThermalError):
        thermal.evaluate(expression, {"nx": 1.0})


def test_switch_replaces_existing_settings():
    text = "XQ1 c b e vss npn13G2 selft=1 dtemp=3.5 Nx=2\nXR1 a b vss rppd w=1u l=1u\n"
    cool, count = thermal.switch_heating(text, 4, heated=False)
    assert count == 1
    assert cool.splitlines()[0] == "XQ1 c b e vss npn13G2 selft=0 Nx=2"
    heated, _ = thermal.switch_heating(cool, 4, heated=True)
    assert heated.splitlines()[0] == "XQ1 c b e vss npn13G2 Nx=2"


def test_instance_spanning_lines_fails():
    with pytest.raises(ThermalError, match="next line"):
        thermal.switch_heating("XQ1 c b e vss npn13G2\n+ Nx=2\n", 4, heated=False)


def test_missing_include_fails(tmp_path):
    with pytest.raises(ThermalError, match="missing"):
        thermal.deck_lines('* deck\n.include "absent.spice"\n', tmp_path)


# ---------------------------------------------------------------------------
# One-device deck on the kit model
# ---------------------------------------------------------------------------
def test_one_device_deck_matches_self_heating(tmp_path):
    folder = one_device_folder(tmp_path)
    rise = thermal.rises(ONE_DEVICE, folder, quiet=True)
    heated = thermal.heated_rises(ONE_DEVICE, folder)
    assert sorted(rise) == ["xq1", "xq4"]
    for path in rise:
        assert rise[path] == pytest.approx(heated[path], rel=0.005)
    assert rise["xq1"] == pytest.approx(27.3, abs=0.3)
    assert rise["xq4"] == pytest.approx(23.2, abs=0.5)


def test_applied_deck_carries_each_rise(tmp_path):
    folder = one_device_folder(tmp_path)
    text = thermal.apply(ONE_DEVICE, folder, {"xq1": 27.25, "xq4": 9.5})
    lines = text.splitlines()
    assert "xq1 c b 0 0 npn13G2 selft=0 Nx=1" in lines
    assert "xq4 c b4 0 0 npn13G2 selft=0 Nx=4" in lines
    control = lines.index(".control")
    assert lines[control + 1:control + 3] == ["alter q.xq1.qnpn13g2 dtemp=27.2500",
                                              "alter q.xq4.qnpn13g2 dtemp=9.5000"]


def test_applied_deck_needs_every_rise(tmp_path):
    folder = one_device_folder(tmp_path)
    with pytest.raises(ThermalError, match="no rise"):
        thermal.apply(ONE_DEVICE, folder, {"xq1": 27.25})


def test_a_deck_that_does_not_run_fails(tmp_path):
    folder = one_device_folder(tmp_path)
    broken = ONE_DEVICE.replace("vb b 0 0.9", "vb b 0 0.9\nxbad b 0 nokit_cell")
    with pytest.raises(ThermalError, match="ngspice failed"):
        thermal.rises(broken, folder, quiet=True)


def test_command_line_compares_with_self_heating(tmp_path, capsys):
    folder = one_device_folder(tmp_path)
    (folder / "deck.sp").write_text(ONE_DEVICE)
    assert thermal.main([str(folder / "deck.sp"), "--workdir", str(folder / "run"), "--compare"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["largest_relative_error_pct"]) < 0.5
    assert float(figures["largest_rise_k"]) == pytest.approx(27.3, abs=0.3)


def test_command_line_without_its_deck_fails(tmp_path, capsys):
    assert thermal.main([str(tmp_path / "absent.sp"), "--workdir", str(tmp_path)]) == 1
    assert "thermal:" in capsys.readouterr().err
