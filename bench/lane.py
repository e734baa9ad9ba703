#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# lane.py : lane bench, PRBS7 through the long channel
# ---------------------------------------------------------------------------
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import measure  # noqa: E402

# ---------------------------------------------------------------------------
# Bench constants
# ---------------------------------------------------------------------------
BIT_RATE        = 16e9
UI              = 1.0 / BIT_RATE
DRIVER_SWING    = 0.4          # V per side open circuit, 800 mVppd into 100 ohm
DRIVER_RAMP     = 25e-12       # 0 to 100 %, so 15 ps from 20 to 80 %
DRIVER_R        = 50.0
FAR_PAD_C       = 200e-15
COUPLING_C      = 100e-9
LEAD_IN         = 16
COMPARED_BITS   = 127
PIPELINE_UI     = 48           # flop, demux tree and converters, with margin
PRERUN_BITS     = 48
TIME_STEP       = 0.5e-12
MAX_STEP        = 2e-12


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Environment and simulator
# ---------------------------------------------------------------------------
def setting(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def corner_inputs():
    header = pathlib.Path(setting("SIGNOFF_HEADER"))
    cells = pathlib.Path(setting("SIGNOFF_NETLIST"))
    folder = pathlib.Path(setting("SIGNOFF_DIR"))
    for path in (header, cells):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    levels = pathlib.Path(os.environ.get("REMCDR_LEVELS", ROOT / "netlist"))
    channel = pathlib.Path(os.environ.get("REMCDR_CHANNEL", ROOT / "build" / "channel" / "long.spice"))
    for path in (levels / "rx_frontend.spice", levels / "demux_1to8.spice", levels / "deser_1to8.spice",
                 levels / "lane.spice", channel):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    return {
        "header": header, "cells": cells, "folder": folder, "levels": levels, "channel": channel,
        "corner": os.environ.get("SIGNOFF_CORNER", "unnamed"),
        "vcc": float(setting("SIGNOFF_VCC")), "vdd": float(setting("SIGNOFF_VDD")),
    }


ERRORS = re.compile(r"^[ \t]*(Error|ERROR|Fatal)\b.*|simulation\(s\) aborted|Timestep too small|"
                    r"no such vector|Unable to open|Too (few|many) parameters", re.M)


def ngspice(deck, folder, name):
    """Run one deck in batch mode; any error line or a missing output fails the bench."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    found = ERRORS.search(done.stdout + done.stderr)
    if done.returncode != 0 or found:
        cause = found.group(0) if found else f"exit {done.returncode}"
        raise BenchError(f"ngspice failed on {path} ({cause}); see {log}")
    return log


# ---------------------------------------------------------------------------
# Bench driver and clock
# ---------------------------------------------------------------------------
def driver_pwl(bits, sign):
    """Open-circuit voltage of one driver side: midpoint through the operating point, pattern from t = 0."""
    points = [(0.0, 0.0)]
    level = 0.0
    for index, bit in enumerate(bits):
        target = sign * DRIVER_SWING * (1 if bit else -1)
        if target == level:
            continue
        duration = DRIVER_RAMP * abs(target - level) / (2 * DRIVER_SWING)
        start = 0.0 if index == 0 else index * UI - duration / 2
        if index == 0:
            points = [(0.0, 0.0), (duration, target)]
        else:
            points += [(start, level), (start + duration, target)]
        level = target
    return " ".join(f"{time:.6e} {volts:.4f}" for time, volts in points)


def pattern(bits_needed):
    return measure.prbs7(bits_needed)


def driver_lines(bits):
    return "\n".join([
        "* bench driver, AC coupled, far-end pads",
        f"vdrvp drv_p 0 pwl({driver_pwl(bits, +1)})",
        f"vdrvn drv_n 0 pwl({driver_pwl(bits, -1)})",
        f"rdrvp drv_p tx_p {DRIVER_R}",
        f"rdrvn drv_n tx_n {DRIVER_R}",
        f"cpadp tx_p 0 {FAR_PAD_C}",
        f"cpadn tx_n 0 {FAR_PAD_C}",
        f"ccplp tx_p ch_p {COUPLING_C}",
        f"ccpln tx_n ch_n {COUPLING_C}",
        "xchannel ch_p ch_n pad_p pad_n 0 channel_long",
    ])


def clock_lines(delay, core_module):
    return core_module.clock_source_lines("ckin_p", "ckin_n", delay)


# ---------------------------------------------------------------------------
# Waveform helpers
# ---------------------------------------------------------------------------
def bit_delay(t, v, sent, ui, t_min=0.0):
    """Whole-UI delay of a waveform against the sent bits, by correlation at mid-bit."""
    import numpy as np
    t = np.asarray(t)
    v = np.asarray(v)
    if len(t) < 2 or len(sent) < 8:
        raise ValueError("too little data to find a delay")
    signs = np.array([1.0 if bit else -1.0 for bit in sent])
    best, best_score = None, -math.inf
    longest = int((t[-1] - t_min) / ui)
    for shift in range(0, max(longest - 8, 1)):
        centres = (np.arange(len(signs)) + shift + 0.5) * ui
        keep = (centres >= t_min) & (centres <= t[-1])
        if keep.sum() < 8:
            continue
        values = np.interp(centres[keep], t, v)
        score = float(np.dot(np.sign(values), signs[keep])) / keep.sum()
        if score > best_score:
            best, best_score = shift, score
    if best is None or best_score < 0.5:
        raise ValueError(f"no delay found (best correlation {best_score:.2f})")
    return best


def window_mean(t, v, start, stop):
    import numpy as np
    t = np.asarray(t)
    v = np.asarray(v)
    if start < t[0] or stop > t[-1] or stop <= start:
        raise ValueError(f"window {start:.3e} to {stop:.3e} lies outside the run")
    grid = np.linspace(start, stop, 4001)
    return float(np.mean(np.interp(grid, t, v)))


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
def lane_cells(inputs):
    """The cells with npn13G2 self-heating off, for the pre-run and the lane.

    With the VBIC thermal node of every npn13G2, ngspice finds no operating
    point for the whole lane (gmin and source stepping fail, or the thermal
    limiter reports NaN). The cells are copied with selft=0 on each npn13G2
    instance, and every block bench keeps self-heating.
    """
    text = inputs["cells"].read_text()
    changed, count = re.subn(r"(?im)^(x\S+(?:\s+\S+){4}\s+npn13G2)(?=\s)", r"\1 selft=0", text)
    if count == 0 and re.search(r"(?i)\bnpn13G2\b", text):
        raise BenchError("npn13G2 instances in the cells netlist are not in the expected form")
    path = inputs["folder"] / "cells_lane.spice"
    path.write_text(changed)
    return path


def includes(inputs, *levels):
    lines = [f'.include "{inputs["header"]}"', f'.include "{lane_cells(inputs)}"']
    lines += [f'.include "{inputs["levels"] / (level + ".spice")}"' for level in levels]
    lines.append(f'.include "{inputs["channel"]}"')
    return "\n".join(lines)


def controls(inputs, code):
    # The deserialiser supply ramps up in the first 100 ps, because its TSPC
    # nodes float under a static clock and stall the operating point.
    vdd = inputs["vdd"]
    return "\n".join([
        "vvcc vcc 0 {vcc}",
        "vvdd vdd 0 {vdd}",
        "vvdds vdd_deser 0 pwl(0 0 100p {vdd})",
        f"vboost0 boost0 0 {vdd if code & 1 else 0}",
        f"vboost1 boost1 0 {vdd if code & 2 else 0}",
        f"vboost2 boost2 0 {vdd if code & 4 else 0}",
        f"ven en 0 {vdd}",
    ])


def prerun_deck(inputs, code, bits, stop, core_module):
    """Pad to lim_buf, loaded by pd_core, with the bench clock at phase 0."""
    return "\n".join([
        "* remcdr lane pre-run, pad to lim_buf loaded by pd_core",
        includes(inputs, "rx_frontend"),
        controls(inputs, code),
        driver_lines(bits),
        "xbias en nbias qbias vcc vdd 0 bias",
        "xfront pad_p pad_n data_p data_n ctle_p ctle_n boost0 boost1 boost2 qbias vcc vdd 0 rx_frontend",
        "xclk ckin_p ckin_n ck_p ck_n ckd_p ckd_n qbias vcc 0 clk_buf",
        "xcore data_p data_n ck_p ck_n q_p q_n prop_p prop_n ref_p ref_n nbias qbias vcc 0 pd_core",
        "xqbuf q_p q_n qd_p qd_n qbias vcc 0 q_buf",
        "xwp data_p 0 cparasitic C=8f",
        "xwn data_n 0 cparasitic C=8f",
        clock_lines(0.0, core_module),
        f".tran {TIME_STEP:.3e} {stop:.4e} 0 {MAX_STEP:.3e}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "let data = v(data_p) - v(data_n)",
        "let clock = v(ckin_p) - v(ckin_n)",
        "wrdata prerun.txt data clock",
        ".endc",
        ".end",
    ])


LANE_OUTPUTS = ["d0", "d1", "d2", "d3", "d4", "d5", "d6", "d7", "ck2g"]


def lane_deck(inputs, code, bits, stop, delay, core_module):
    data = " ".join(f"rx_data{index}" for index in range(64))
    return "\n".join([
        "* remcdr lane, long channel, PRBS7",
        includes(inputs, "rx_frontend", "demux_1to8", "deser_1to8", "lane"),
        controls(inputs, code),
        driver_lines(bits),
        f"vpden pd_en 0 {inputs['vdd']}",
        "vacqup acq_up 0 0",
        "vacqdn acq_dn 0 0",
        clock_lines(delay, core_module),
        "xlane pad_p pad_n ckin_p ckin_n boost0 boost1 boost2 en pd_en acq_up acq_dn",
        "+ " + " ".join(LANE_OUTPUTS),
        "+ " + data,
        "+ rx_clk div_clk ctrl vcc vdd vdd_deser 0 lane",
        f".tran {TIME_STEP:.3e} {stop:.4e} 0 {MAX_STEP:.3e}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "let pad = v(pad_p) - v(pad_n)",
        "let ctle = v(xlane.ctle_p) - v(xlane.ctle_n)",
        "let prop = v(xlane.prop_p) - v(xlane.prop_n)",
        "let ref = v(xlane.ref_p) - v(xlane.ref_n)",
        "let ivcc = -i(vvcc)",
        "let ivdd = -i(vvdd)",
        "let ivdds = -i(vvdds)",
        "wrdata lane.txt pad ctle prop ref ivcc ivdd ivdds " + " ".join(f"v({name})" for name in LANE_OUTPUTS),
        ".endc",
        ".end",
    ])


# ---------------------------------------------------------------------------
# Lane run
# ---------------------------------------------------------------------------
def run_lane(inputs):
    import core as core_module
    import frontend

    folder = inputs["folder"]

    code, table = frontend.choose_boost(inputs["header"], lane_cells(inputs), inputs["channel"], folder / "boost")
    for row_code, spread in sorted(table.items()):
        print(f"boost code {row_code}: {spread:.2f} dB spread to 8 GHz")
    print(f"boost_code = {code}")

    lock = core_module.lock_point(inputs["header"], inputs["cells"], folder / "core")
    print(f"core_lock_phase_ps = {lock['lock_phase_ps']:.2f}")
    print(f"core_phase_offset_ps = {lock['offset_ps']:.2f}")

    # pre-run: data crossing at pd_core
    bits = pattern(PRERUN_BITS + 96)
    stop_pre = 96 * UI + PRERUN_BITS * UI
    ngspice(prerun_deck(inputs, code, bits, stop_pre, core_module), folder / "prerun", "prerun")
    wave = measure.read_wrdata(folder / "prerun" / "prerun.txt")
    t = wave["time"]
    arrival = bit_delay(t, wave["data"], bits, UI, t_min=UI)
    settle = (arrival + 8) * UI
    if settle + 16 * UI > stop_pre:
        raise BenchError(f"the data reached pd_core too late in the pre-run ({arrival} UI)")
    keep = t >= settle
    data_phase = measure.mean_crossing_phase(t[keep], wave["data"][keep], UI)
    clock_phase = measure.mean_crossing_phase(t[keep], wave["clock"][keep], UI, direction=1)
    target = (data_phase + lock["lock_phase_ps"] * 1e-12) % UI
    delay = (target - clock_phase) % UI
    print(f"data_arrival_ui = {arrival}")
    print(f"data_crossing_phase_ps = {data_phase * 1e12:.2f}")
    print(f"clock_delay_ps = {delay * 1e12:.2f}")

    # whole lane
    valid = (arrival + PIPELINE_UI) * UI
    stop = valid + (LEAD_IN + COMPARED_BITS + 24) * UI
    bits = pattern(int(stop / UI) + 2)
    ngspice(lane_deck(inputs, code, bits, stop, delay, core_module), folder / "lane", "lane")
    wave = measure.read_wrdata(folder / "lane" / "lane.txt")
    return evaluate(wave, bits, arrival, valid, inputs)


def evaluate(wave, bits, arrival, valid, inputs):
    import numpy as np
    t = wave["time"]
    branches = [wave[f"v(d{index})"] for index in range(8)]
    sampled = measure.branch_bits(t, wave["v(ck2g)"], branches, inputs["vdd"] / 2, t_start=valid)
    result = measure.compare_stream(sampled, bits, lead_in=LEAD_IN)
    print(f"latency_bits = {result['latency']}")
    print(f"branch_order = {result.get('order', 'time order, no rotation')}")

    # compared bits at the CTLE output
    ctle_arrival = bit_delay(t, wave["ctle"], bits, UI, t_min=UI)
    first = result["latency"] + LEAD_IN
    last = first + result["compared"]
    start = (first + ctle_arrival) * UI
    stop = min((last + ctle_arrival) * UI, t[-1] - UI)
    whole = int((stop - start) / UI)
    stop = start + whole * UI
    eye = measure.eye(t, wave["ctle"], UI, start, stop, sent=bits)

    # detector and supplies over the same bits at pd_core
    pd_start = (first + arrival) * UI
    pd_stop = min(pd_start + whole * UI, t[-1] - UI)
    amplitude = float(np.percentile(wave["ref"][(t >= pd_start) & (t <= pd_stop)], 98)
                      - np.percentile(wave["ref"][(t >= pd_start) & (t <= pd_stop)], 2)) / 2
    window_bits = bits[first:first + whole + 1]
    density = sum(1 for a, b in zip(window_bits, window_bits[1:]) if a != b) / max(len(window_bits) - 1, 1)
    offset = measure.xor_offset_ps(window_mean(t, wave["prop"], pd_start, pd_stop),
                                   window_mean(t, wave["ref"], pd_start, pd_stop),
                                   amplitude, density, UI * 1e12)
    energy = measure.energy_pj_per_bit(t, {"vcc": wave["ivcc"], "vdd": wave["ivdd"]},
                                       {"vcc": inputs["vcc"], "vdd": inputs["vdd"]}, BIT_RATE, pd_start, pd_stop)
    pad_mean = window_mean(t, wave["pad"], start, stop)

    return {
        "bit_errors": result["errors"],
        "bits_compared": result["compared"],
        "ctle_eye_height_mv": eye["height"] * 1e3,
        "ctle_eye_width_ui": eye["width_ui"],
        "energy_pj_per_bit": energy,
        "prop_minus_ref_ps": offset,
        "rx_pad_mean_mv": pad_mean * 1e3,
        "eye_bits": whole,
    }


def main(argv):
    if len(argv) != 2 or argv[1] not in ("lane",):
        print("usage: lane.py lane", file=sys.stderr)
        return 2
    try:
        inputs = corner_inputs()
        figures = run_lane(inputs)
    except Exception as error:  # any failure of a block run ends the bench with a message
        print(f"Error: lane bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
