#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# divider_start.py : demux dividers started from a ramped clock
# ---------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import corners as crossed  # noqa: E402
import dc_levels  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CHECK_CORNERS = ("slow_cold", "fast_cold")

CLOCK_HZ = 16e9
RAMP_S = 2e-9            # clock amplitude from zero to full
STOP_S = 8e-9
WINDOW_S = (4e-9, 8e-9)  # counted after the ramp has settled
STEP_S = 2e-12
SWING = 0.15             # V per side at the clk_buf input, full amplitude
DRIVER_R = 50.0
MIN_SWING = 0.2          # V differential on clk2
MAX_JOBS = 2

# net        divide ratio
NETS = (("div8", 2), ("div4", 4), ("clk2", 8))


class StartError(Exception):
    pass


# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------
def crossings(t, v, start, stop):
    """Times of sign changes of v within [start, stop], linearly interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 4:
        raise StartError("a waveform needs two equal columns of at least 4 points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise StartError("a waveform holds a non-finite value")
    if np.any(np.diff(t) <= 0):
        raise StartError("time does not rise")
    if t[0] > start or t[-1] < stop:
        raise StartError("the waveform does not cover %.3g to %.3g s" % (start, stop))
    sign = np.sign(v)
    index = np.nonzero((sign[:-1] * sign[1:] < 0) & (t[1:] >= start) & (t[:-1] <= stop))[0]
    times = t[index] - v[index] * (t[index + 1] - t[index]) / (v[index + 1] - v[index])
    return times[(times >= start) & (times <= stop)]


def judge(t, waves, clock_hz=CLOCK_HZ, window=WINDOW_S):
    """Figures of one run: crossing counts against the divide ratios and the clk2 swing."""
    figures, faults = {}, []
    length = window[1] - window[0]
    for net, ratio in NETS:
        if net not in waves:
            raise StartError("no waveform for %s" % net)
        count = len(crossings(t, waves[net], *window))
        expected = 2 * length * clock_hz / ratio
        figures[net + "_crossings"] = count
        figures[net + "_expected"] = expected
        if abs(count - expected) > 1:
            faults.append("%s crosses %d times in %.1f ns, %.0f expected" % (net, count, length * 1e9, expected))
    inside = (np.asarray(t) >= window[0]) & (np.asarray(t) <= window[1])
    swing = float(np.ptp(np.asarray(waves["clk2"])[inside])) / 2
    figures["clk2_swing_v"] = swing
    if swing < MIN_SWING:
        faults.append("clk2 swings %.3f V, below %.2f V" % (swing, MIN_SWING))
    first = crossings(t, waves["clk2"], 0.0, window[1])
    figures["clk2_first_edge_ns"] = float(first[0] * 1e9) if first.size else float("nan")
    return figures, faults


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
def without_initial_conditions(text):
    return "\n".join(line for line in text.splitlines() if not line.lower().lstrip().startswith(".ic"))


def deck(corner, header, netlists, demux):
    middle = corner["vcc"] - SWING
    outputs = ["q%d_p q%d_n" % (j, j) for j in range(8)]
    lines = ["* demux start-up from a ramped clock, no initial conditions",
             ".include %s" % header]
    lines += [".include %s" % path for path in netlists]
    lines += [".include %s" % demux,
              "vvss vss 0 0",
              "vvcc vcc 0 {vcc}",
              "vvdd vdd 0 {vdd}",
              "ven en 0 {vdd}",
              "xbias en nbias qbias vcc vdd vss bias",
              "",
              "* clock source, amplitude ramped from zero, 50 ohm a side",
              "bsp sp 0 v = %.4f + %.4f * min(time / %g, 1) * sin(%.6g * time)"
              % (middle, SWING, RAMP_S, 2 * np.pi * CLOCK_HZ),
              "bsn sn 0 v = %.4f - %.4f * min(time / %g, 1) * sin(%.6g * time)"
              % (middle, SWING, RAMP_S, 2 * np.pi * CLOCK_HZ),
              "rsp sp ckin_p %g" % DRIVER_R,
              "rsn sn ckin_n %g" % DRIVER_R,
              "xclk ckin_p ckin_n ck_p ck_n ckd_p ckd_n qbias vcc vss clk_buf",
              "xckload din_p din_n ck_p ck_n lq_p lq_n nbias vcc vss cml_latch",
              "",
              "* static data through the demux feed buffer",
              "vdp dp 0 %.4f" % (corner["vcc"] - 0.05),
              "vdn dn 0 %.4f" % (corner["vcc"] - 0.25),
              "rdp dp dq_p %g" % DRIVER_R,
              "rdn dn dq_n %g" % DRIVER_R,
              "xqbuf dq_p dq_n din_p din_n qbias vcc vss q_buf",
              "vvccd vccd 0 {vcc}",
              "xdemux din_p din_n ckd_p ckd_n %s clk2_p clk2_n nbias qbias vccd vss demux_1to8"
              % " ".join(outputs)]
    for name in ["q%d" % j for j in range(8)] + ["clk2"]:
        lines += ["xl_%s_p vcc %s_p le_%s vss npn13G2 Nx=1" % (name, name, name),
                  "xl_%s_n vcc %s_n le_%s vss npn13G2 Nx=1" % (name, name, name),
                  "rl_%s le_%s vss 2.8k" % (name, name)]
    lines += ["",
              ".control",
              "set wr_singlescale",
              "tran %g %g" % (STEP_S, STOP_S),
              "let div8 = v(xdemux.div8_p) - v(xdemux.div8_n)",
              "let div4 = v(xdemux.div4_p) - v(xdemux.div4_n)",
              "let clk2 = v(clk2_p) - v(clk2_n)",
              "wrdata start.txt div8 div4 clk2",
              "meas tran demux_current avg i(vvccd) from=%g to=%g" % WINDOW_S,
              "rusage all",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def read_waves(path):
    path = Path(path)
    if not path.is_file():
        raise StartError("%s was not written" % path)
    try:
        data = np.loadtxt(path)
    except ValueError as error:
        raise StartError("%s is garbled: %s" % (path, error)) from None
    if data.ndim != 2 or data.shape[1] != 4:
        raise StartError("%s does not hold time and three waveforms" % path)
    return data[:, 0], {"div8": data[:, 1], "div4": data[:, 2], "clk2": data[:, 3]}


def run_corner(name, corner, workdir, pdk_root):
    folder = Path(workdir) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "start.txt").unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(dc_levels.spiceinit(pdk_root))
    header = folder / "header.spice"
    header.write_text(dc_levels.model_header(corner, pdk_root))
    netlists = [ROOT / "build" / "cells" / (cell + ".spice")
                for cell in ("bias", "cml_latch", "cml_shift", "clk_buf", "q_buf")]
    for path in netlists:
        if not path.is_file():
            raise StartError("%s is missing (run make cells)" % path)
    demux = folder / "demux_no_ic.spice"
    demux.write_text(without_initial_conditions((ROOT / "netlist" / "demux_1to8.spice").read_text()))
    (folder / "start.spice").write_text(deck(corner, header, netlists, demux))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "start.spice"], cwd=folder, env=environment,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    if done.returncode != 0:
        raise StartError("ngspice exit %d, see %s" % (done.returncode, folder / "ngspice.log"))
    for line in log.splitlines():
        if re.search(r"^\s*error\b|could not be simulated|timestep too small", line, re.I):
            raise StartError("ngspice: %s (see %s)" % (line.strip(), folder / "ngspice.log"))
    cpu = re.search(r"Total analysis time \(seconds\)\s*=\s*([0-9.]+)", log)
    figures, faults = judge(*read_waves(folder / "start.txt"))
    figures["cpu_s"] = float(cpu.group(1)) if cpu else float("nan")
    current = re.search(r"^demux_current\s*=\s*(\S+)", log, re.M)
    if not current:
        raise StartError("no demux current in %s" % (folder / "ngspice.log"))
    figures["demux_ma"] = -1e3 * float(current.group(1))
    return figures, faults


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def report(name, result):
    figures, faults = result
    for key, value in figures.items():
        print("%s_%s = %g" % (key, name, value))
    for fault in faults:
        print("FAIL %s: %s" % (name, fault))
    return bool(faults)


def main(argv=None):
    return crossed.run_checks(argv, "divider start",
                              "divider start-up from a ramped clock without initial conditions",
                              CHECK_CORNERS, ROOT / "build" / "divider_start", dc_levels.load_corners,
                              run_corner, (StartError, dc_levels.CheckError), report, MAX_JOBS)


if __name__ == "__main__":
    sys.exit(main())
