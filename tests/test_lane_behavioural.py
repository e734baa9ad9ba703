# ---------------------------------------------------------------------------
# test_lane_behavioural.py : lane script on the behavioural twins
# ---------------------------------------------------------------------------
import os
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "check"))

import dc_levels  # noqa: E402


# The twins hold no VCO for the model fit, so the transistor part of the
# lane runs alone at boost code 4, with the core's lock point.
SCRIPT = """
import sys
sys.path.insert(0, sys.argv[1])
import core
import lane
inputs = lane.corner_inputs()
rises = lane.lane_rises(inputs)
lock = core.lock_point(inputs["header"], inputs["cells"], inputs["folder"] / "core")
figures, _, _ = lane.run_transistors(inputs, rises, 4, lock)
for name, value in figures.items():
    print(f"{name} = {value}")
"""


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (-?[\d.eE+-]+)$", text)}


@pytest.fixture(scope="module")
def lane_run(tmp_path_factory):
    pdk_root = os.environ.get("PDK_ROOT")
    channel = ROOT / "build" / "channel" / "long.spice"
    if not pdk_root or not channel.is_file():
        pytest.fail("the behavioural lane needs $PDK_ROOT and build/channel/long.spice (make all)")
    folder = tmp_path_factory.mktemp("lane")
    corner = dc_levels.load_corners()["typical"]
    header = folder / "header.spice"
    header.write_text(dc_levels.model_header(corner, pdk_root))
    (folder / ".spiceinit").write_text(dc_levels.spiceinit(pdk_root))
    cells = folder / "cells.spice"
    twins = ROOT / "tests" / "cases" / "behavioural"
    cells.write_text((twins / "cells.spice").read_text() + (twins / "deser_inv.spice").read_text()
                     + (ROOT / "netlist" / "pd_core.spice").read_text())
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(cells),
                       SIGNOFF_DIR=str(folder / "run"), SIGNOFF_CORNER="typical",
                       SIGNOFF_VCC=str(corner["vcc"]), SIGNOFF_VDD=str(corner["vdd"]),
                       SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run([sys.executable, "-c", SCRIPT, str(ROOT / "bench")], cwd=ROOT,
                          env=environment, capture_output=True, text=True)
    return done


def test_behavioural_lane_carries_prbs7(lane_run):
    assert lane_run.returncode == 0, lane_run.stderr[-2000:]
    values = figures(lane_run.stdout)
    assert values["bit_errors"] == 0
    assert values["bits_compared"] >= 127
    assert values["ctle_eye_height_mv"] > 100
    assert 0.5 < values["ctle_eye_width_ui"] <= 1.0
    assert abs(values["rx_pad_mean_mv"]) < 10
    assert values["sd_asserted"] == 1
    assert values["ctle_swing_mvppd"] > values["ctle_eye_height_mv"]


def test_behavioural_lane_prints_every_figure(lane_run):
    values = figures(lane_run.stdout)
    for name in ("bit_errors", "bits_compared", "ctle_eye_height_mv", "ctle_eye_width_ui",
                 "energy_pj_per_bit", "prop_minus_ref_ps", "rx_pad_mean_mv", "latency_bits"):
        assert name in values, name


def test_lane_without_settings_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "lane.py"), "lane"], cwd=ROOT,
                          env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_HEADER" in done.stderr
