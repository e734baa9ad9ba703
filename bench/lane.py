#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# lane.py : lane bench, PRBS7 through the long channel
# ---------------------------------------------------------------------------
import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import measure  # noqa: E402
import runcache  # noqa: E402
import spice  # noqa: E402
from spice import BIT_RATE, UI, driver_lines, prbs7  # noqa: E402

# ---------------------------------------------------------------------------
# Bench constants
# ---------------------------------------------------------------------------
LEAD_IN         = 16
COMPARED_BITS   = 127
TAIL_UI         = 24
PIPELINE_UI     = 48           # flop, demux tree and converters, with margin
PRERUN_BITS     = 48
DELAY_SPAN      = 4            # UI either side of the pre-run's arrival
TIME_STEP       = 0.5e-12
MAX_STEP        = 4e-12
WORD_BITS       = 64
FULL_WORDS      = 3            # words sampled by the whole chain
DESER_UI        = 160          # nine TSPC ranks and the word capture, with margin


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Environment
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


def local_inputs(corner_name, folder):
    """Corner inputs outside signoff: the project's own model header and the built cells."""
    sys.path.insert(0, str(ROOT / "check"))
    import dc_levels

    pdk_root = setting("PDK_ROOT")
    corner = dc_levels.load_corners()[corner_name]
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(dc_levels.spiceinit(pdk_root))
    header = folder / "header.spice"
    header.write_text(dc_levels.model_header(corner, pdk_root))
    cells = folder / "cells.spice"
    built = [ROOT / "build" / "cells" / f"{name}.spice" for name in CELL_NAMES]
    missing = [str(path) for path in built if not path.is_file()]
    if missing:
        raise BenchError(f"{', '.join(missing)} missing (make all)")
    cells.write_text("".join(path.read_text() for path in built) + (ROOT / "netlist" / "pd_core.spice").read_text())
    os.environ.update(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(cells), SIGNOFF_DIR=str(folder / "run"),
                      SIGNOFF_CORNER=corner_name, SIGNOFF_VCC=str(corner["vcc"]), SIGNOFF_VDD=str(corner["vdd"]),
                      SPICE_USERINIT_DIR=str(folder))
    return corner_inputs()


CELL_NAMES = ["rx_pad", "rx_term", "ctle", "lim_buf", "bias", "cml_latch", "cml_shift", "sxor", "delay_rep",
              "q_buf", "clk_buf", "vtoi", "loop_filter", "cml2cmos", "tspc_dff", "deser_inv", "vco_core"]


def ngspice(deck, folder, name, outputs=()):
    try:
        return spice.run(deck, folder, name, outputs)
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None


def clock_lines(delay):
    return spice.clock_source_lines("ckin_p", "ckin_n", delay)


# ---------------------------------------------------------------------------
# Waveform helpers
# ---------------------------------------------------------------------------
class TiedDelay(ValueError):
    """Two delays agree equally well with the sent bits."""


def bit_delay(t, v, sent, ui, lowest, highest, t_min=0.0):
    """Whole-UI delay from lowest to highest, by agreement with the sent bits at mid-bit.

    Every delay is scored on the same bits, those that lie inside the run
    for all of them, so a late delay that checks fewer bits cannot win.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if len(t) < 2 or t.shape != v.shape or len(sent) < 8:
        raise ValueError("too little data to find a delay")
    if not (isinstance(lowest, (int, np.integer)) and isinstance(highest, (int, np.integer))) \
            or lowest < 0 or highest < lowest:
        raise ValueError(f"bad delay range {lowest!r} to {highest!r}")
    signs = np.array([1.0 if bit else -1.0 for bit in sent])
    index = np.arange(len(signs))
    keep = ((index + lowest + 0.5) * ui >= t_min) & ((index + highest + 0.5) * ui <= t[-1])
    if keep.sum() < 16:
        raise ValueError(f"only {int(keep.sum())} bits lie inside the run for every delay")
    scores = []
    for shift in range(lowest, highest + 1):
        values = np.interp((index[keep] + shift + 0.5) * ui, t, v)
        scores.append(int(np.count_nonzero(np.sign(values) == signs[keep])))
    # Mid-bit signs before the limiter disagree on up to a fifth of the bits
    # at the slow corners, where the long channel leaves ISI and the
    # arrival can sit near half a UI, so only three quarters must agree.
    best = int(np.argmax(scores))
    if scores[best] < 0.75 * keep.sum():
        raise ValueError(f"no delay found (best agreement {scores[best]} of {int(keep.sum())} bits)")
    if scores.count(scores[best]) > 1:
        raise TiedDelay("two delays agree equally well with the sent bits")
    return lowest + best


def window_mean(t, v, start, stop):
    t = np.asarray(t)
    v = np.asarray(v)
    if start < t[0] or stop > t[-1] or stop <= start:
        raise ValueError(f"window {start:.3e} to {stop:.3e} lies outside the run")
    grid = np.linspace(start, stop, 4001)
    return float(np.mean(np.interp(grid, t, v)))


def includes(inputs, *levels):
    lines = [f'.include "{inputs["header"]}"', f'.include "{inputs["cells"]}"']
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


# ---------------------------------------------------------------------------
# HBT temperature rises by instance path
# ---------------------------------------------------------------------------
LANE = "xlane"

# Each block of the lane takes its rises from one block deck, under the path
# it has there. pd_core and q_buf sit in the front-end deck as well, but take
# the detector deck, which is the core bench's own, so that the lane samples
# with the rises behind the core's lock point. The bias and clk_buf sit in
# the other decks too, where their loads differ only by base currents. The
# demux takes the backend deck, which holds its whole /2 chain, and not the
# detector deck's copy of its first ranks.
#   lane block    block deck   path there
RISE_SOURCES = {
    "xbias":    ("detector",  "xbias"),
    "xfront":   ("frontend",  "xfront"),
    "xclk":     ("detector",  "xclk"),
    "xcore":    ("detector",  "xcore"),
    "xqbuf":    ("detector",  "xqbuf"),
    "xvtoi":    ("detector",  "xvtoi"),
    "xdemux":   ("backend",   "xdemux"),
    "xconvck":  ("backend",   "xconvck"),
    **{f"xconv{index}": ("backend", f"xconv{index}") for index in range(8)},
}


def thermal_decks(inputs):
    """Decks of the lane's blocks at their operating points."""
    import core

    bits = prbs7(PRERUN_BITS)
    frontend = prerun_deck(inputs, 0, bits, UI).split("\n.control")[0]
    detector = core.deck(inputs["header"], inputs["cells"], bits, 0.0, UI, UI).split("\n.control")[0]
    branches = " ".join(f"c{j}_p c{j}_n" for j in range(8))
    backend = "\n".join([
        "* remcdr lane, demux and converters",
        f'.include "{inputs["header"]}"', f'.include "{inputs["cells"]}"',
        f'.include "{inputs["levels"] / "demux_1to8.spice"}"',
        f'.include "{inputs["levels"] / "deser_1to8.spice"}"',
        f'.include "{inputs["levels"] / "lane.spice"}"',
        "vvcc vcc 0 {vcc}", "vvdd vdd 0 {vdd}", "ven en 0 {vdd}",
        "xbias en nbias qbias vcc vdd 0 bias",
        spice.data_source_lines("qd_p", "qd_n", bits, 0.0),
        "",
        "* ckd comes from clk_buf, one VBE below the data level as in the lane.",
        "* A bench clock at the data level put the first /2's clock pairs at",
        "* VBC +0.9 V, so their rises came from a saturated operating point.",
        clock_lines(0.0),
        "xclk ckin_p ckin_n ck_p ck_n ckd_p ckd_n qbias vcc 0 clk_buf",
        f"xdemux qd_p qd_n ckd_p ckd_n {branches} c2g_p c2g_n nbias qbias vcc 0 demux_1to8",
        *[f"xconv{j} c{j}_p c{j}_n d{j} qbias vcc vdd 0 cml2cmos" for j in range(8)],
        "xconvck c2g_p c2g_n ck2g qbias vcc vdd 0 cml2cmos",
        "xdeser d0 d1 d2 d3 d4 d5 d6 d7 ck2g vdd 0 deser_input",
        "",
        "* No nodeset on nbias and qbias, because with clk_buf in the deck that",
        "* nodeset lost the operating point at slow_cold.",
    ])
    return {"frontend": frontend, "detector": detector, "backend": backend}


def device_rises(log_text, paths):
    """Thermal node voltages (K above ambient) of the npn13G2 at paths, from a printed operating point."""
    wanted = set(paths)
    rises = {}
    for path, text in re.findall(r"(?im)^\s*v?\(?(\S+)\.t\)?\s*=\s*(\S+)\s*$", log_text):
        path = path.lower()
        if path not in wanted:
            continue
        try:
            value = float(text)
        except ValueError:
            raise BenchError(f"the thermal node of {path} reads {text!r}") from None
        if not np.isfinite(value) or path in rises:
            raise BenchError(f"the thermal node of {path} is printed twice or is not finite")
        rises[path] = value
    missing = sorted(wanted - set(rises))
    if missing:
        raise BenchError(f"no thermal node printed for {len(missing)} npn13G2, first {missing[0]}")
    return rises


def heated_rises(inputs, block, text, folder):
    """Rises of one block from its self-heated operating point, by instance path."""
    import thermal

    # The operating point starts from the one without self-heating,
    # because a cold start fails on a NaN in the thermal limiter at slow_cold.
    text = text.replace(".option klu\n", "")
    paths = thermal.devices(thermal.deck_lines(text, folder)[0])
    seed = spice.seed_nodeset(text, inputs["cells"], folder / f"{block}_seed")
    deck = "\n".join([text, f'.include "{seed}"', spice.control("op", "print all"), ".end"])
    ngspice(deck, folder, block)
    return device_rises((folder / f"{block}.log").read_text(errors="replace"), paths)


def lane_paths(inputs):
    """Instance paths of every npn13G2 in the lane deck."""
    import thermal

    text = lane_deck(inputs, 0, prbs7(8), UI, 0.0)
    return sorted(thermal.devices(thermal.deck_lines(text, inputs["folder"])[0]))


def map_rises(paths, block_rises, sources=RISE_SOURCES):
    """Rise of every lane npn13G2, from the block deck that its lane block names in sources."""
    rises, missing = {}, []
    for path in paths:
        parts = path.split(".")
        if len(parts) < 3 or parts[0] != LANE or parts[1] not in sources:
            missing.append(f"{path} (no block deck)")
            continue
        deck, place = sources[parts[1]]
        value = block_rises.get(deck, {}).get(".".join([place, *parts[2:]]))
        if value is None:
            missing.append(f"{path} (not in the {deck} deck)")
        elif not np.isfinite(value):
            raise BenchError(f"the rise of {path} from the {deck} deck is {value}")
        else:
            rises[path] = float(value)
    if missing:
        raise BenchError(f"{len(missing)} npn13G2 of the lane have no rise from a block run, first {missing[0]}")
    return rises


def deck_rises(rises, prefix=LANE + "."):
    """Lane rises under the paths of a deck that places the lane's blocks at its top level."""
    return {path[len(prefix):]: value for path, value in rises.items() if path.startswith(prefix)}


def thermal_rises(inputs):
    """Temperature rise of every npn13G2 of the lane deck, by instance path.

    With the thermal node of every npn13G2, ngspice finds no operating point
    for the whole lane, so the lane runs with selft=0 and each device at the
    rise of the same instance in its block deck. Each block deck takes its
    rises from the electrothermal fixed point, or from a self-heated
    operating point where the fixed point fails, and the method is printed
    for each. A block deck with neither stops the bench.
    """
    import thermal

    folder = inputs["folder"] / "thermal"
    block_rises = {}
    for block, text in thermal_decks(inputs).items():
        try:
            block_rises[block] = thermal.rises(text, folder / f"{block}_fixed", name=block)
            print(f"hbt self-heating: {block} block rises from the electrothermal fixed point")
        except thermal.ThermalError as fixed_error:
            try:
                block_rises[block] = heated_rises(inputs, block, text, folder)
                print(f"hbt self-heating: {block} block rises from its self-heated operating point, "
                      f"because the fixed point failed ({fixed_error})")
            except (BenchError, spice.SpiceError, thermal.ThermalError) as error:
                raise BenchError(f"the {block} block has neither a fixed point nor a self-heated operating "
                                 f"point at this corner ({fixed_error}; {error})") from None
    return map_rises(lane_paths(inputs), block_rises)


def with_rises(text, folder, rises):
    """Deck with npn13G2 self-heating off and each device at its rise."""
    import thermal

    try:
        return thermal.apply(text, folder, rises)
    except thermal.ThermalError as error:
        raise BenchError(str(error)) from None


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
def prerun_deck(inputs, code, bits, stop):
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
        clock_lines(0.0),
        f".tran {TIME_STEP:.3e} {stop:.4e} 0 {MAX_STEP:.3e}",
        spice.control(
            "set wr_singlescale",
            "set wr_vecnames",
            "run",
            "let data = v(data_p) - v(data_n)",
            "let clock = v(ckin_p) - v(ckin_n)",
            "wrdata prerun.txt data clock"),
        ".end",
    ])


BRANCH_OUTPUTS = [f"d{index}" for index in range(8)] + ["ck2g"]
RX_DATA = [f"rx_data{index}" for index in range(WORD_BITS)]


def lane_deck(inputs, code, bits, stop, delay, full=False, klu=True):
    branches = " ".join(BRANCH_OUTPUTS)
    if full:
        deser = ["xdeser " + branches, "+ " + " ".join(RX_DATA), "+ rx_clk div_clk vdd_deser 0 deser_1to8"]
        saved = [f"v({name})" for name in BRANCH_OUTPUTS + RX_DATA + ["rx_clk"]]
    else:
        deser = [f"xdeser {branches} vdd_deser 0 deser_input"]
        saved = [f"v({name})" for name in BRANCH_OUTPUTS]
    return "\n".join([
        "* remcdr lane, long channel, PRBS7" + (", whole deserialiser" if full else ""),
        includes(inputs, "rx_frontend", "demux_1to8", "deser_1to8", "lane"),
        controls(inputs, code),
        driver_lines(bits),
        f"vpden pd_en 0 {inputs['vdd']}",
        "vacqup acq_up 0 0",
        "vacqdn acq_dn 0 0",
        clock_lines(delay),
        "xlane pad_p pad_n ckin_p ckin_n boost0 boost1 boost2 en pd_en acq_up acq_dn",
        "+ " + branches + " ctrl vcc vdd 0 lane",
        *deser,
        "",
        "* KLU needs the bias nets set, or its operating point fails",
        ".option klu" if klu else "",
        ".nodeset v(xlane.nbias)=0.65 v(xlane.qbias)=1.15",
        f".tran {TIME_STEP:.3e} {stop:.4e} 0 {MAX_STEP:.3e}",
        spice.control(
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
            "let sd = v(xlane.xfront.sd)",
            "wrdata lane.txt pad ctle prop ref ivcc ivdd ivdds sd " + " ".join(saved)),
        ".end",
    ])


# ---------------------------------------------------------------------------
# Lane run
# ---------------------------------------------------------------------------
def model_error_pct(model, transistors):
    """100 |model - transistors| / transistors, for a figure that is positive on the transistors."""
    for name, value in (("model", model), ("transistor", transistors)):
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) \
                or not np.isfinite(value):
            raise ValueError(f"the {name} figure is not a finite number: {value!r}")
    if transistors <= 0:
        raise ValueError(f"the transistor figure is {transistors!r}, so no error can be taken against it")
    return 100.0 * abs(model - transistors) / transistors


def model_eye(training, params, folder, bits, code, arrival, first, count, near=None):
    """The model's eye at the CTLE output over the lane's compared bits, found as the lane's eye is,
    with the smallest swing over sig_det's windows there.

    At a code whose eye is nearly closed two delays can tie, and the delay
    near is then taken, that of the lane's own code.
    """
    import sig_det

    t, v = training.model_ctle_wave(params, folder, bits, code)
    try:
        delay = bit_delay(t, v, bits, UI, max(arrival - DELAY_SPAN, 0), arrival + DELAY_SPAN, t_min=UI)
    except TiedDelay:
        if near is None:
            raise
        print(f"model eye at code {code}: two delays tie, so the delay of the lane's code ({near} UI) is taken")
        delay = near
    eye = measure.eye_of_bits(t, v, UI, bits, delay * UI, first, count)
    if eye["bits"] != count:
        raise BenchError(f"the model eye folded {eye['bits']} bits, not the {count} compared")
    eye["swing"] = sig_det.window_swing(t, v, UI, (delay + first) * UI, count)
    eye["delay"] = delay
    return eye


def compare_model(training, trained, folder, bits, code, arrival, figures):
    """Model eyes at every code over the compared bits, and the error of the lane's code."""
    first, count = figures.pop("first_bit"), figures["bits_compared"]
    swings = {}
    own = model_eye(training, trained["quiet"], folder, bits, code, arrival, first, count)
    for each in range(8):
        eye = own if each == code else model_eye(training, trained["quiet"], folder, bits, each, arrival,
                                                 first, count, near=own["delay"])
        figures[f"model_eye_c{each}_height_mv"] = eye["height"] * 1e3
        figures[f"model_eye_c{each}_width_ui"] = eye["width_ui"]
        swings[each] = eye["swing"]
    least = min(swings, key=swings.get)
    figures["model_swing_mvppd"] = swings[least] * 1e3
    figures["model_swing_code"] = least
    height, width = figures[f"model_eye_c{code}_height_mv"], figures[f"model_eye_c{code}_width_ui"]
    figures["model_eye_height_mv"] = height
    figures["model_eye_width_ui"] = width
    figures["model_eye_height_error_pct"] = model_error_pct(height, figures["ctle_eye_height_mv"])
    figures["model_eye_width_error_pct"] = model_error_pct(width, figures["ctle_eye_width_ui"])


def place_clock(inputs, rises, code, lock):
    """Pre-run: mean data crossing at pd_core and the bench clock delay that matches the core's lock."""
    bits = prbs7(PRERUN_BITS + 96)
    stop = 96 * UI + PRERUN_BITS * UI
    folder = inputs["folder"] / "prerun"
    deck = with_rises(prerun_deck(inputs, code, bits, stop), folder, deck_rises(rises))
    ngspice(deck, folder, "prerun", ("prerun.txt",))
    wave = measure.read_wrdata(folder / "prerun.txt", ["data", "clock"])
    t = wave["time"]
    arrival = bit_delay(t, wave["data"], bits, UI, 0, min(len(bits) - 24, 120), t_min=UI)
    settle = (arrival + 8) * UI
    if settle + 16 * UI > stop:
        raise BenchError(f"the data reached pd_core too late in the pre-run ({arrival} UI)")
    keep = t >= settle
    data_phase = measure.mean_crossing_phase(t[keep], wave["data"][keep], UI)
    clock_phase = measure.mean_crossing_phase(t[keep], wave["clock"][keep], UI, direction=1)
    target = (data_phase + lock["lock_phase_ps"] * 1e-12) % UI
    delay = (target - clock_phase) % UI
    print(f"data_arrival_ui = {arrival}")
    print(f"data_crossing_phase_ps = {data_phase * 1e12:.2f}")
    print(f"clock_delay_ps = {delay * 1e12:.2f}")
    return arrival, delay


def lane_rises(inputs):
    if not re.search(r"(?i)\bnpn13G2\b", inputs["cells"].read_text()):
        print("hbt self-heating: no npn13G2 in the cells")
        return {}
    rises = thermal_rises(inputs)
    hottest, coolest = max(rises, key=rises.get), min(rises, key=rises.get)
    print(f"hbt self-heating: off, {len(rises)} npn13G2 of the lane at their block rises by instance path, "
          f"hottest {hottest} at {rises[hottest]:.2f} K, coolest {coolest} at {rises[coolest]:.2f} K")
    return rises


def run_transistors(inputs, rises, code, lock, full=False):
    """Pre-run, clock placement and the whole transistor lane at one boost code."""
    folder = inputs["folder"]
    prerun_start = spice.cpu_total()
    arrival, delay = place_clock(inputs, rises, code, lock)
    prerun_cpu = spice.cpu_total() - prerun_start

    valid = (arrival + PIPELINE_UI) * UI
    if full:
        stop = valid + (DESER_UI + (FULL_WORDS + 1) * WORD_BITS) * UI
    else:
        stop = valid + (LEAD_IN + COMPARED_BITS + TAIL_UI) * UI
    bits = prbs7(int(stop / UI) + 2)
    run_folder = folder / "lane"
    deck = with_rises(lane_deck(inputs, code, bits, stop, delay, full), run_folder, rises)
    try:
        lane_cpu = ngspice(deck, run_folder, "lane", ("lane.txt",))
        print("lane solver: KLU")
    except BenchError as error:
        print(f"lane solver: Sparse 1.3, because the KLU run failed ({error})")
        run_folder = folder / "lane_sparse"
        deck = with_rises(lane_deck(inputs, code, bits, stop, delay, full, klu=False), run_folder, rises)
        lane_cpu = ngspice(deck, run_folder, "lane", ("lane.txt",))
    wave = measure.read_wrdata(run_folder / "lane.txt")
    figures = evaluate(wave, bits, arrival, valid, inputs)
    if full:
        figures.update(evaluate_words(wave, bits, valid, inputs))
    figures["prerun_cpu_s"] = prerun_cpu
    figures["lane_cpu_s"] = lane_cpu
    return figures, bits, arrival


def run_lane(inputs, full=False):
    import training

    spice_start, model_start = spice.cpu_total(), training.model_cpu()
    rises = lane_rises(inputs)
    thermal_cpu = spice.cpu_total() - spice_start

    # model fit and the logic on it
    trained = training.lane_training(inputs, inputs["folder"] / "training")
    code = trained["boost"]
    check, spreads = trained["boost_check"]
    for row_code, spread in sorted(spreads.items()):
        print(f"boost code {row_code}: {spread:.2f} dB spread to 8 GHz")
    print(f"model_band = {trained['band']}")
    print(f"boost_code = {code}")
    print(f"boost_code_ac = {check}")
    fit_cpu = spice.cpu_total() - spice_start - thermal_cpu
    lock = trained["lock"]
    print(f"core_lock_phase_ps = {lock['lock_phase_ps']:.2f}")
    print(f"core_phase_offset_ps = {lock['offset_ps']:.2f}")

    figures, bits, arrival = run_transistors(inputs, rises, code, lock, full)
    compare_model(training, trained, inputs["folder"] / "training" / "model", bits, code, arrival, figures)
    detect_margins(training, trained, figures)

    # ngspice's own counts, the VCO tables' count and the model's process time
    figures["thermal_cpu_s"] = thermal_cpu
    if rises:
        figures["hbt_rise_max_k"] = max(rises.values())
        figures["hbt_rise_min_k"] = min(rises.values())
    figures["fit_cpu_s"] = fit_cpu + trained["vco_cpu_s"]
    figures["model_cpu_s"] = training.model_cpu() - model_start
    figures["bench_cpu_s"] = (spice.cpu_total() - spice_start + trained["vco_cpu_s"]
                              + figures["model_cpu_s"])
    figures["reused_cpu_s"] = runcache.reused_cpu()
    return figures


def detect_margins(training, trained, figures):
    """sig_det's levels against the model's no-input noise and the smallest swing at the CTLE output.

    The swing is the least peak-to-peak over 128-UI windows of the compared
    bits, on the transistors at the lane's code and on the model at every
    code, since the boost search visits them all with sd watched.
    """
    import sig_det

    values, detect = trained["values"], trained["sig_det"]
    try:
        bound, code = sig_det.noise_bound(trained["ctle"], values["noise_v_rms"], values["no_input_offset_v"],
                                          UI, sig_det.model_steps_per_ui())
    except sig_det.SigDetError as error:
        raise BenchError(f"sig_det noise bound: {error}") from None
    swing = min(figures["ctle_swing_mvppd"], figures["model_swing_mvppd"]) / 1e3
    figures["sd_assert_mvppd"] = detect["assert_v"] * 1e3
    figures["sd_deassert_mvppd"] = detect["deassert_v"] * 1e3
    figures["sd_noise_bound_mvppd"] = bound * 1e3
    figures["sd_noise_bound_code"] = code
    figures["sd_noise_margin_mvppd"] = (detect["deassert_v"] - bound) * 1e3
    figures["sd_swing_margin_mvppd"] = (swing - detect["assert_v"]) * 1e3
    figures["sig_det_cpu_s"] = detect["cpu_s"]


def sd_held(t, sd, threshold, t_start, t_stop):
    """1 when sd stays above threshold from t_start to t_stop, else 0."""
    if t_start < t[0] or t_stop > t[-1] or t_stop <= t_start:
        raise BenchError(f"sd window {t_start:.3e} to {t_stop:.3e} lies outside the run")
    inside = (t >= t_start) & (t <= t_stop)
    if not np.any(inside):
        raise BenchError("no sd sample inside the compared bits")
    return int(float(np.min(sd[inside])) > threshold)


def evaluate(wave, bits, arrival, valid, inputs):
    t = wave["time"]
    branches = [wave[f"v(d{index})"] for index in range(8)]
    sampled = measure.branch_bits(t, wave["v(ck2g)"], branches, inputs["vdd"] / 2, t_start=valid)
    result = measure.compare_stream(sampled, bits, lead_in=LEAD_IN)
    print(f"latency_bits = {result['latency']}")
    print(f"branch order: {' '.join(str(index) for index in result['order'])}, one latency, no rotation")

    # compared bits at the CTLE output
    first = result["latency"] + LEAD_IN
    ctle_arrival = bit_delay(t, wave["ctle"], bits, UI, max(arrival - DELAY_SPAN, 0), arrival + DELAY_SPAN,
                             t_min=UI)
    eye = measure.eye_of_bits(t, wave["ctle"], UI, bits, ctle_arrival * UI, first, result["compared"])
    if eye["bits"] != result["compared"]:
        raise BenchError(f"the eye folded {eye['bits']} bits, not the {result['compared']} compared")
    print(f"ctle_arrival_ui = {ctle_arrival}")
    print(f"eye_decision_errors = {eye['decision_errors']}")

    # detector and supplies over the same bits at pd_core
    pd_start = (first + arrival) * UI
    pd_stop = pd_start + result["compared"] * UI
    if pd_stop > t[-1]:
        raise BenchError("the run ends before the compared bits have passed pd_core")
    inside = (t >= pd_start) & (t <= pd_stop)
    amplitude = float(np.percentile(wave["ref"][inside], 98) - np.percentile(wave["ref"][inside], 2)) / 2
    window_bits = bits[first:first + result["compared"] + 1]
    density = sum(1 for a, b in zip(window_bits, window_bits[1:]) if a != b) / (len(window_bits) - 1)
    offset = measure.xor_offset_ps(window_mean(t, wave["prop"], pd_start, pd_stop),
                                   window_mean(t, wave["ref"], pd_start, pd_stop),
                                   amplitude, density, UI * 1e12)
    energy = measure.energy_pj_per_bit(t, {"vcc": wave["ivcc"], "vdd": wave["ivdd"]},
                                       {"vcc": inputs["vcc"], "vdd": inputs["vdd"]}, BIT_RATE, pd_start, pd_stop)
    ctle_start = (first + ctle_arrival) * UI
    ctle_stop = ctle_start + result["compared"] * UI
    pad_mean = window_mean(t, wave["pad"], ctle_start, ctle_stop)

    # signal detect over the same bits
    import sig_det
    try:
        swing = sig_det.window_swing(t, wave["ctle"], UI, ctle_start, result["compared"])
    except sig_det.SigDetError as error:
        raise BenchError(f"CTLE swing: {error}") from None

    return {
        "first_bit": first,
        "bit_errors": result["errors"],
        "bits_compared": result["compared"],
        "ctle_eye_height_mv": eye["height"] * 1e3,
        "ctle_eye_width_ui": eye["width_ui"],
        "energy_pj_per_bit": energy,
        "prop_minus_ref_ps": offset,
        "rx_pad_mean_mv": pad_mean * 1e3,
        "eye_bits": eye["bits"],
        "ctle_swing_mvppd": swing * 1e3,
        "sd_asserted": sd_held(t, wave["sd"], inputs["vdd"] / 2, ctle_start, ctle_stop),
    }


def word_bits(t, rx_clk, words, threshold, t_start):
    """rx_data sampled on each rising edge of rx_clk, as eight branches of slots.

    rx_data[8k + j] is branch j, slot k, so word w gives slot 8w + k of branch j.
    """
    edges = measure.crossings(t, rx_clk, threshold)
    rising = edges[(edges[:, 1] > 0) & (edges[:, 0] >= t_start), 0]
    if rising.size < 2:
        raise BenchError(f"rx_clk has {rising.size} rising edges after the lead-in")
    values = np.array([measure.sample(t, word, rising) > threshold for word in words], dtype=int)
    branches = [[] for _ in range(8)]
    for column in range(rising.size):
        for slot in range(8):
            for branch in range(8):
                branches[branch].append(int(values[8 * slot + branch, column]))
    return branches


def evaluate_words(wave, bits, valid, inputs):
    t = wave["time"]
    words = [wave[f"v({name})"] for name in RX_DATA]
    branches = word_bits(t, wave["v(rx_clk)"], words, inputs["vdd"] / 2, valid + DESER_UI * UI)
    result = measure.compare_stream(branches, bits, lead_in=LEAD_IN)
    print(f"rx_data_latency_bits = {result['latency']}")
    return {"rx_data_errors": result["errors"], "rx_data_bits_compared": result["compared"]}


def run_blocks(inputs):
    try:
        import training
    except ImportError as error:
        raise BenchError(f"bench/training.py is not there or does not load ({error}), "
                         "so the blocks bench cannot run") from None
    if not hasattr(training, "blocks"):
        raise BenchError("bench/training.py has no blocks(inputs)")
    return training.blocks(inputs)


def run_full(inputs):
    figures = run_lane(inputs, full=True)
    if figures["rx_data_errors"] or figures["rx_data_bits_compared"] < COMPARED_BITS:
        raise BenchError(f"rx_data in port order: {figures['rx_data_errors']} errors in "
                         f"{figures['rx_data_bits_compared']} bits")
    return figures


COMMANDS = {"lane": run_lane, "lane-full": run_full, "blocks": run_blocks}


def main(argv):
    if len(argv) != 2 or argv[1] not in COMMANDS:
        print(f"usage: lane.py {'|'.join(COMMANDS)}", file=sys.stderr)
        return 2
    try:
        # The whole chain is a make target, not a signoff bench, so it sets up typical itself.
        if argv[1] == "lane-full" and not os.environ.get("SIGNOFF_HEADER"):
            inputs = local_inputs("typical", ROOT / "build" / "lane_full")
        else:
            inputs = corner_inputs()
        figures = COMMANDS[argv[1]](inputs)
    except Exception as error:  # any failure of a block run ends the bench with a message
        print(f"Error: {argv[1]} bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
