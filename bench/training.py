# ---------------------------------------------------------------------------
# training.py : model fit, lock runs and blocks bench figures
# ---------------------------------------------------------------------------
import concurrent.futures
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile
import threading

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import fit  # noqa: E402
import jitter  # noqa: E402
import runcache  # noqa: E402
import spice  # noqa: E402

# ---------------------------------------------------------------------------
# Bench constants
# ---------------------------------------------------------------------------
BIT_RATE        = spice.BIT_RATE
UI              = spice.UI
DRIVER_SWING    = spice.DRIVER_SWING
DRIVER_RAMP     = spice.DRIVER_RAMP
STEP_POINTS     = 16           # a UI
STEP_UI         = 96
STEP_START      = 2 * UI
STEP_MAX        = 2e-12
LATCH_LOAD_C    = 20e-15       # two cml_latch data inputs at lim_buf's output, each side
WIRE_C          = 8e-15
AC_LOW          = 10e6
CHECK_LOW       = 1e6          # flat part of the channel for the boost check
AC_HIGH         = 40e9
AC_POINTS       = 20           # a decade
FIT_HIGH        = 24e9         # 1.5 times Nyquist
SWEEP_MA        = 10.0         # differential current into the termination, either way
SWEEP_STEP_MA   = 0.1
NODESET         = ".nodeset v(nbias)=0.65 v(qbias)=1.15"

# Noise and jitter that the model assumes, not measured
DRIVER_RJ_S     = 0.3e-12
VCO_RJ_S        = 0.4e-12
NOISE_V_RMS     = 0.5e-3
NO_INPUT_OFFSET = 0.3e-3

# Loop and jitter tolerance
SJ_HZ           = 8e6
SJ_RUN_UIPP     = 0.5          # first run, at the row's amplitude
SJ_MAX_UIPP     = 4.0
EYE_MARGIN_V    = 10e-3        # either side of the threshold, for the latch's 20 mVppd
TRACKING_LIMIT  = 0.2          # model tracking against the fitted loop's multiplier
TRACKING_UI     = 0.1          # largest expected error peak for that comparison
CTRL_LOAD_HZ    = 100e6        # near the shunt pole
CTRL_LOW_HZ     = 1e6
CTRL_HIGH_HZ    = 10e9
CTRL_HOLD_R     = 10e3         # pins ctrl's operating point, adds no susceptance
PD_OFFSET_LIMIT = 5e-12        # the phase_offset row, either sign
KVCO_SPAN_V     = 0.15
KPD_SPAN_PS     = 16.0         # a quarter UI either side, the range the loop tracks over
SLOPE_SPAN_PS   = 8.5          # the core bench's span for its measured slope
SWEEP_PS        = (-12.0, -6.0, 6.0, 12.0)
LANE_SWEEP_PS   = (-12.0, 12.0)
LOCK_LIMIT_US   = 60.0
SJ_HOLD_US      = 2.0          # 16 jitter periods, the first 4 left to settle
SETTLE_NS       = 500.0

# Lock runs and the model's detector gain
AFTER_LOCK_US   = 1.1          # runs go on past lock for the phase error check
MODEL_WORKERS   = 4            # model runs at once in the blocks bench
PHASE_SPAN_NS   = 1000.0
PHASE_LIMIT_UI  = 0.1
REF_NS          = 8.0
TRACE_COLUMNS   = 9
TRACE_ROW_NS    = 4.0          # 64 UI a row
COUNT_TOL_NS    = 64.0         # trace phases against the logic's own lock_time count
OPEN_LOOP_PS    = 6.0          # clock forced this far either side of the model's lock point
KPD_LIMIT_PCT   = 20.0


class TrainingError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Simulator output
# ---------------------------------------------------------------------------
def read_rows(path, columns):
    """Rows of numbers, columns wide, of a whitespace table; anything else fails."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise TrainingError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise TrainingError(f"{path} line {number}: {len(fields)} values, {columns} expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise TrainingError(f"{path} line {number}: not a number in {line!r}") from None
    if len(rows) < 2:
        raise TrainingError(f"{path} holds fewer than two lines")
    return np.array(rows)


def read_table(path, columns):
    """Numeric table of an ngspice wrdata file, checked for shape and values."""
    table = read_rows(path, columns)
    if not np.all(np.isfinite(table)):
        raise TrainingError(f"{path} holds a non-finite value")
    return table


# ---------------------------------------------------------------------------
# Deck pieces
# ---------------------------------------------------------------------------
def includes(inputs, *extra):
    lines = [f'.include "{inputs["header"]}"', f'.include "{inputs["cells"]}"']
    lines += [f'.include "{path}"' for path in extra]
    return "\n".join(lines)


def supplies():
    lines = ["vvcc vcc 0 {vcc}", "vvdd vdd 0 {vdd}", "ven en 0 {vdd}"]
    lines += [f"vboost{bit} boost{bit} 0 0" for bit in range(3)]
    return "\n".join(lines)


def boost_alters(code, vdd):
    return [f"alter vboost{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(3)]


def frontend_lines():
    return "\n".join([
        "xbias en nbias qbias vcc vdd 0 bias",
        "xfront pad_p pad_n data_p data_n ctle_p ctle_n boost0 boost1 boost2 qbias vcc vdd 0 rx_frontend",
        f"cloadp data_p 0 {LATCH_LOAD_C}",
        f"cloadn data_n 0 {LATCH_LOAD_C}",
        f"xwp data_p 0 cparasitic C={WIRE_C}",
        f"xwn data_n 0 cparasitic C={WIRE_C}",
    ])


def channel_name(path):
    found = re.search(r"^\s*\.subckt\s+(\S+)", pathlib.Path(path).read_text(), re.M | re.I)
    if not found:
        raise TrainingError(f"{path} holds no subcircuit")
    return found.group(1)


def channel_files(inputs):
    """Long and short channel netlists: the corner's channel and its sibling."""
    given = pathlib.Path(inputs.get("channel") or ROOT / "build" / "channel" / "long.spice")
    files = {"long": given.with_name("long.spice"), "short": given.with_name("short.spice")}
    for path in files.values():
        if not path.is_file():
            raise TrainingError(f"{path} is missing (make channels)")
    return files


def far_end(channel, source_p, source_n):
    """The bench driver's network and the channel, with the given driver sources."""
    lines = spice.driver_lines([1], channel_name(channel)).splitlines()
    sources = {"vdrvp": f"vdrvp drv_p 0 {source_p}", "vdrvn": f"vdrvn drv_n 0 {source_n}"}
    return "\n".join(sources.get(line.split()[0], line) for line in lines)


# ---------------------------------------------------------------------------
# Channel step at rx_pad
# ---------------------------------------------------------------------------
def step_deck(inputs, channel):
    level = ROOT / "netlist" / "rx_frontend.spice"
    half = DRIVER_RAMP / 2
    rise = f"pwl(0 {{-s}} {STEP_START - half:.4e} {{-s}} {STEP_START + half:.4e} {{s}})"
    fall = f"pwl(0 {{s}} {STEP_START - half:.4e} {{s}} {STEP_START + half:.4e} {{-s}})"
    stop = STEP_START + (STEP_UI + 1) * UI
    return "\n".join([
        f"* remcdr channel step at rx_pad, {channel_name(channel)}",
        includes(inputs, level, channel),
        supplies(),
        f".param s={DRIVER_SWING}",
        "* driver settles at its low level through the operating point",
        far_end(channel, rise, fall),
        frontend_lines(),
        "* The slow_hot operating point needs a path to ground at every node,",
        "* because gmin and source stepping fail there with the pad ESD diodes.",
        ".options rshunt=1e12",
        f".tran {UI / STEP_POINTS:.4e} {stop:.4e} 0 {STEP_MAX:.2e}",
        ".control",
        "set num_threads=1",
        "run",
        "linearize",
        "let pad = v(pad_p) - v(pad_n)",
        "wrdata step.txt pad",
        "rusage all",
        ".endc",
        ".end",
        "",
    ])


def channel_step(inputs, channel, folder):
    """Differential rx_pad voltage every UI/16 from the step, STEP_UI long.

    The front end behind the pad runs with selft=0 at its fixed-point rises,
    because its self-heated operating point behind the channel fails at
    slow_hot and fast_cold.
    """
    import thermal

    folder = pathlib.Path(folder).resolve()
    deck = step_deck(inputs, channel)
    try:
        rise = thermal.rises(deck, folder / "thermal", name="step")
        deck = thermal.apply(deck, folder, rise)
    except thermal.ThermalError as error:
        raise TrainingError(f"channel step temperature rises: {error}") from None
    spice.run(deck, folder, "step", ["step.txt"])
    table = read_table(pathlib.Path(folder) / "step.txt", 2)
    times = STEP_START + np.arange(STEP_UI * STEP_POINTS) * UI / STEP_POINTS
    if table[-1, 0] < times[-1]:
        raise TrainingError(f"the step run of {channel} stopped at {table[-1, 0]:.3e} s")
    return np.interp(times, table[:, 0], table[:, 1])


# ---------------------------------------------------------------------------
# Front end: AC per code, DC sweeps
# ---------------------------------------------------------------------------
def frontend_deck(inputs, analysis, channel):
    """Front end loaded as by pd_core, every boost code in turn, AC behind the long channel."""
    level = ROOT / "netlist" / "rx_frontend.spice"
    if analysis == "ac":
        # The stage responses are taken against the pad, so the channel in
        # front changes none of them and gives the boost check its response.
        # The bias nodeset stalls this operating point behind the channel, so
        # it starts as the boost check's own deck did, from nothing.
        source = [far_end(channel, "dc 0 ac 0.5", "dc 0 ac 0.5 180")]
        start = []
        run = [f"ac dec {AC_POINTS} {CHECK_LOW:.4g} {AC_HIGH:.4g}",
               "let drive = v(drv_p) - v(drv_n)",
               "let pad = v(pad_p) - v(pad_n)",
               "let mid = v(xfront.mid_p) - v(xfront.mid_n)",
               "let ctle = v(ctle_p) - v(ctle_n)",
               "let out = v(data_p) - v(data_n)"]
        names = " ".join(f"real({name}) imag({name})" for name in ("drive", "pad", "mid", "ctle", "out"))
        extra = [channel]
    else:
        # A differential current into the termination moves the pads about VTT
        # and leaves their common mode where the AC coupling holds it.
        source = ["* bench source, differential current into rx_term",
                  "isw pad_n pad_p dc 0"]
        run = [f"dc isw {-SWEEP_MA:g}m {SWEEP_MA:g}m {SWEEP_STEP_MA:g}m",
               "let pad = v(pad_p) - v(pad_n)",
               "let mid = v(xfront.mid_p) - v(xfront.mid_n)",
               "let ctle = v(ctle_p) - v(ctle_n)",
               "let out = v(data_p) - v(data_n)"]
        names = "pad mid ctle out"
        extra = []
        start = [NODESET]
    control = [".control", "set num_threads=1", "set wr_singlescale"]
    for code in range(8):
        control += boost_alters(code, inputs["vdd"]) + run + [f"wrdata {analysis}{code}.txt {names}"]
    control += ["rusage all", ".endc", ".end", ""]
    return "\n".join([
        f"* remcdr front end {analysis.upper()} runs, boost codes 0 to 7",
        includes(inputs, level, *extra),
        supplies(),
        *source,
        frontend_lines(),
        *start,
        *control,
    ])


def frontend_runs(inputs, folder):
    """AC and DC runs of the front end at every code.

    Every npn13G2 runs with selft=0 at its rise from the electrothermal
    fixed point of the code 0 deck, because the self-heated operating point
    behind the channel fails at some corners. The codes switch capacitors
    only, so one set of rises serves all eight.
    """
    import thermal

    folder = pathlib.Path(folder).resolve()
    channel = channel_files(inputs)["long"]
    decks = {analysis: frontend_deck(inputs, analysis, channel) for analysis in ("ac", "dc")}
    try:
        rise = thermal.rises(decks["ac"], folder / "thermal", name="frontend")
        decks = {analysis: thermal.apply(text, folder, rise) for analysis, text in decks.items()}
    except thermal.ThermalError as error:
        raise TrainingError(f"front end temperature rises: {error}") from None
    spice.run(decks["ac"], folder, "ac", [f"ac{code}.txt" for code in range(8)])
    spice.run(decks["dc"], folder, "dc", [f"dc{code}.txt" for code in range(8)])
    ac, dc = {}, {}
    for code in range(8):
        table = read_table(folder / f"ac{code}.txt", 11)
        frequency = table[:, 0]
        drive, pad, mid, ctle, out = (table[:, 1 + 2 * k] + 1j * table[:, 2 + 2 * k] for k in range(5))
        ac[code] = {"frequency": frequency, "stage1": mid / pad, "stage2": ctle / mid,
                    "both": ctle / pad, "lim": out / ctle, "channel": ctle / drive}
        table = read_table(folder / f"dc{code}.txt", 5)
        dc[code] = {"pad": table[:, 1], "mid": table[:, 2], "ctle": table[:, 3], "out": table[:, 4]}
    return ac, dc


def boost_check(ac):
    """Code of the flattest channel and CTLE response up to 8 GHz, with the spread of every code."""
    import frontend
    responses = {code: (item["frequency"], np.abs(item["channel"])) for code, item in ac.items()}
    try:
        return frontend.pick_flattest(responses)
    except frontend.FrontendError as error:
        raise TrainingError(f"boost check: {error}") from None


def fit_frontend(ac, dc):
    """Per code one stage, both stages alike (the square root of the pair), and lim_buf."""
    ctle, report = {}, {}
    for code in range(8):
        frequency = ac[code]["frequency"]
        keep = (frequency >= AC_LOW) & (frequency <= FIT_HIGH)
        stage = fit.pole_zero(frequency[keep], np.sqrt(np.abs(ac[code]["both"][keep])))
        ctle[code] = stage
        peak = lambda h: 20 * math.log10(np.interp(8e9, frequency, np.abs(h))
                                         / np.interp(AC_LOW, frequency, np.abs(h)))
        report[code] = {"stage1_peaking_db": peak(ac[code]["stage1"]),
                        "stage2_peaking_db": peak(ac[code]["stage2"]),
                        "fit_rms_db": stage["rms_db"]}

    # compression of each stage over its own input, every code
    stage1 = [fit.compression(dc[code]["pad"], dc[code]["mid"]) for code in range(8)]
    stage2 = [fit.compression(dc[code]["mid"], dc[code]["ctle"]) for code in range(8)]
    lim_dc = fit.compression(dc[0]["ctle"], dc[0]["out"])
    frequency = ac[0]["frequency"]
    keep = (frequency >= AC_LOW) & (frequency <= FIT_HIGH)
    lim_ac = fit.single_pole(frequency[keep], ac[0]["lim"][keep])
    return {
        "ctle": ctle, "report": report,
        "ctle1_vlim_v": min(item["vlim"] for item in stage1),
        "ctle2_vlim_v": min(item["vlim"] for item in stage2),
        "lim_gain": abs(lim_dc["gain"]), "lim_vlim_v": lim_dc["vlim"], "lim_fp_hz": lim_ac["fp_hz"],
    }


# ---------------------------------------------------------------------------
# Detector: lock point, window centre and the sweep about the lock
# ---------------------------------------------------------------------------
def detector_runs(header, cells, folder, sweep_ps=SWEEP_PS, window=False):
    """Mean ctrl current against clock phase about the core's lock point, from one set of lock runs.

    The lock runs that find the zero of the ctrl current are points of the
    sweep as well. With window, the flop's passing window is found beside
    them and the signed offset of the lock from its centre is returned.
    """
    import core
    header, cells, folder = core.check_inputs(header, cells, folder)
    seeded = core.operating_seed(header, cells, folder)
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(core.WORKERS, 1)) as pool:
        slide = pool.submit(core.slide_run, header, cells, folder / "slide", seeded) if window else None
        lock, runs = core.find_lock(header, cells, folder, seeded=seeded)
        first = runs[0]
        base = first["delay"] + (lock * 1e-12 - first["phase"])
        jobs = [pool.submit(core.lock_run, header, cells, folder / f"point{index}", base + shift * 1e-12,
                            seeded=seeded)
                for index, shift in enumerate(sweep_ps)]
        runs = runs + [job.result() for job in jobs]
        found = slide.result() if window else None

    # phase unwrapped about the lock
    ui_ps = UI * 1e12
    phase = np.array([(run["phase"] * 1e12 - lock + ui_ps / 2) % ui_ps - ui_ps / 2 + lock for run in runs])
    order = np.argsort(phase)
    result = {"phase_ps": phase[order].tolist(),
              "ctrl_current_a": [runs[index]["current"] for index in order],
              "lock_phase_ps": float(lock), "runs": len(runs)}
    if found is not None:
        centre = found["centre"] * 1e12
        signed = (lock - centre + ui_ps / 2) % ui_ps - ui_ps / 2
        result.update(centre_phase_ps=centre, signed_offset_ps=signed, offset_ps=abs(signed),
                      centre_uncertainty_ps=found["uncertainty"] * 1e12, slide_errors=found["errors"])
    return result


# ---------------------------------------------------------------------------
# ctrl node: vtoi pump, hold and leakage, loop_filter R and C
# ---------------------------------------------------------------------------
VTOI_CASES = {            # pd_en, acq_up, acq_dn
    "leak":   (0, 0, 0),
    "up":     (0, 1, 0),
    "down":   (0, 0, 1),
    "hold":   (0, 1, 1),
    "locked": (1, 0, 0),
}


def vtoi_deck(inputs):
    vdd = inputs["vdd"]
    control = [".control", "set num_threads=1", "set wr_singlescale"]
    for name, levels in VTOI_CASES.items():
        control += [f"alter {source} dc = {vdd if level else 0}"
                    for source, level in zip(("vpden", "vup", "vdn"), levels)]
        control += [f"dc vctrl 0 {inputs['vcc']} 0.01",
                    "let into = i(vctrl)",
                    f"wrdata vtoi_{name}.txt into"]
    control += ["rusage all", ".endc", ".end", ""]
    return "\n".join([
        "* remcdr vtoi DC runs: leakage, pump, hold and locked current into ctrl",
        includes(inputs),
        supplies(),
        "xbias en nbias qbias vcc vdd 0 bias",
        "* detector outputs balanced at the data level",
        "vprop_p prop_p 0 {vcc-0.15}",
        "vprop_n prop_n 0 {vcc-0.15}",
        "vref_p ref_p 0 {vcc-0.15}",
        "vref_n ref_n 0 {vcc-0.15}",
        "vpden pd_en 0 0",
        "vup acq_up 0 0",
        "vdn acq_dn 0 0",
        "xvtoi prop_p prop_n ref_p ref_n pd_en acq_up acq_dn ctrl qbias vcc vdd 0 vtoi",
        "* ctrl held by the bench, current read in its source",
        "vctrl ctrl 0 1.0",
        NODESET,
        *control,
    ])


def filter_deck(inputs):
    return "\n".join([
        "* remcdr loop_filter impedance",
        includes(inputs),
        "xfilter ctrl 0 loop_filter",
        "rdc ctrl 0 1e12",
        "iac 0 ctrl dc 0 ac 1",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "ac dec 20 1k 10g",
        "wrdata filter.txt real(v(ctrl)) imag(v(ctrl))",
        "rusage all",
        ".endc",
        ".end",
        "",
    ])


def ctrl_node(inputs, folder, ctrl_min_v, ctrl_max_v):
    folder = pathlib.Path(folder)

    # The DC sweeps start from their operating point without self-heating,
    # because bias and vtoi alone find no self-heated one from the bias
    # nodeset at some corners.
    deck = vtoi_deck(inputs)
    try:
        seed = spice.seed_nodeset(deck[:deck.index(".control")], pathlib.Path(inputs["cells"]), folder / "seed")
    except spice.SpiceError as error:
        raise TrainingError(f"vtoi DC seed: {error}") from None
    deck = deck.replace(NODESET, f'.include "{seed.resolve()}"')
    spice.run(deck, folder, "vtoi", [f"vtoi_{name}.txt" for name in VTOI_CASES])
    curves = {name: read_table(folder / f"vtoi_{name}.txt", 2) for name in VTOI_CASES}
    mid = (ctrl_min_v + ctrl_max_v) / 2
    at = lambda name, volts: float(np.interp(volts, curves[name][:, 0], curves[name][:, 1]))
    up, down = at("up", mid), at("down", mid)
    if not (up > 0 > down):
        raise TrainingError(f"the pump does not push ctrl both ways ({up:.3g} A up, {down:.3g} A down)")

    # hold: Thevenin equivalent where the current crosses zero
    volts, current = curves["hold"][:, 0], curves["hold"][:, 1]
    sign = np.nonzero(np.diff(np.sign(current)) != 0)[0]
    if sign.size == 0:
        raise TrainingError("acq_up and acq_dn both high do not hold ctrl at any level")
    index = int(sign[0])
    hold_v = volts[index] - current[index] * (volts[index + 1] - volts[index]) / (current[index + 1] - current[index])
    near = np.abs(volts - hold_v) <= 0.05
    slope = fit.line(volts[near], current[near])["slope"] if near.sum() >= 3 else \
        (current[index + 1] - current[index]) / (volts[index + 1] - volts[index])
    if slope >= 0:
        raise TrainingError("the hold level is not stable (current rises with ctrl)")

    spice.run(filter_deck(inputs), folder, "filter", ["filter.txt"])
    table = read_table(folder / "filter.txt", 3)
    filter_fit = fit.loop_filter(table[:, 0], table[:, 1] + 1j * table[:, 2])
    return {
        "pump_a": (up - down) / 2, "pump_up_a": up, "pump_down_a": down,
        "hold_v": float(hold_v), "hold_r_ohm": float(-1 / slope),
        "leak_a": at("leak", mid), "leak_locked_a": at("locked", mid),
        "leak_max_a": float(np.max(np.abs(curves["leak"][(curves["leak"][:, 0] >= ctrl_min_v)
                                                         & (curves["leak"][:, 0] <= ctrl_max_v), 1]))),
        "filter_r_ohm": filter_fit["r_ohm"], "filter_c_f": filter_fit["c_f"],
        "filter_c2_f": filter_fit["c2_f"], "filter_fit_rms": filter_fit["rms"],
    }


# ---------------------------------------------------------------------------
# Parameter folder
# ---------------------------------------------------------------------------
def write_params(folder, params, steps, bands, title):
    """model.params, the channel steps and the band tables, as the model reads them."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"# {title}"]
    for name, value in params.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise TrainingError(f"parameter {name} is {value!r}")
        lines.append(f"{name:<22} {value:.6g}")
    (folder / "model.params").write_text("\n".join(lines) + "\n")
    for name, values in steps.items():
        text = "\n".join(f"{value:.6e}" for value in values)
        (folder / f"channel_{name}.step").write_text(f"# {title}\n{text}\n")
    for band in range(8):
        rows = sorted(bands[band])
        if len(rows) < 2:
            raise TrainingError(f"band {band} has fewer than two table rows")
        text = "\n".join(f"{ctrl:.4f} {freq:.6e}" for ctrl, freq in rows)
        (folder / f"vco_band{band}.table").write_text(f"# {title}\n{text}\n")
    return folder


def read_params(folder):
    params = {}
    for number, line in enumerate((pathlib.Path(folder) / "model.params").read_text().splitlines(), 1):
        fields = line.split("#")[0].split()
        if not fields:
            continue
        if len(fields) != 2:
            raise TrainingError(f"model.params line {number} is not 'name value'")
        params[fields[0]] = float(fields[1])
    return params


def variant(params_dir, folder, **changes):
    """A copy of a parameter folder with some values changed."""
    folder = pathlib.Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    shutil.copytree(params_dir, folder)
    params = read_params(folder)
    for name, value in changes.items():
        if name not in params:
            raise TrainingError(f"model.params has no {name}")
        params[name] = value
    lines = [f"# copy of {params_dir} with {', '.join(changes)} changed"]
    lines += [f"{name:<22} {value:.6g}" for name, value in params.items()]
    (folder / "model.params").write_text("\n".join(lines) + "\n")
    return folder


def contract_function(module_name, function):
    try:
        module = __import__(module_name)
    except ImportError as error:
        raise TrainingError(f"bench/{module_name}.py cannot be imported ({error})") from None
    if not hasattr(module, function):
        raise TrainingError(f"bench/{module_name}.py has no {function}()")
    return getattr(module, function)


def fit_blocks(inputs, folder, channels=("long", "short"), sweep_ps=SWEEP_PS, window=False):
    """Every block run at the corner and the fitted parameter folder, with the figures."""
    folder = pathlib.Path(folder)
    header, cells = inputs["header"], inputs["cells"]
    band_tables = contract_function("vco", "band_tables")

    # The core and VCO runs go beside the front-end runs, because a bench
    # started alone (a fault run, the last bench of a corner) would otherwise
    # leave cores idle for most of its fit.
    files = channel_files(inputs)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        detector_job = pool.submit(detector_runs, header, cells, folder / "detector", sweep_ps, window)
        tables_job = pool.submit(band_tables, header, cells, folder / "vco", inputs["vcc"], inputs["vdd"])
        steps = {name: channel_step(inputs, files[name], folder / "step" / name) for name in channels}
        ac, dc = frontend_runs(inputs, folder / "frontend")
        front = fit_frontend(ac, dc)
        detect = signal_detect(inputs, folder / "sig_det")
        tables = tables_job.result()
        ctrl = ctrl_node(inputs, folder / "ctrl", tables["ctrl_min_v"], tables["ctrl_max_v"])
        detector = detector_job.result()
    gain = fit.detector_gain(detector["phase_ps"], detector["ctrl_current_a"],
                             detector["lock_phase_ps"], UI, KPD_SPAN_PS)

    duty = float(tables["duty_cycle"])
    duty = duty / 100 if duty > 1 else duty
    offset_ps = float(detector.get("signed_offset_ps", 0.0))
    params = {
        "ui_s": UI, "driver_rj_s": DRIVER_RJ_S, "vco_rj_s": VCO_RJ_S,
        "noise_v_rms": NOISE_V_RMS, "no_input_offset_v": NO_INPUT_OFFSET,
        "ctle1_vlim_v": front["ctle1_vlim_v"], "ctle2_vlim_v": front["ctle2_vlim_v"],
        "lim_gain": front["lim_gain"], "lim_vlim_v": front["lim_vlim_v"], "lim_fp_hz": front["lim_fp_hz"],
        "kpd_a_per_rad": abs(gain["kpd_a_per_rad"]), "pd_offset_s": offset_ps * 1e-12,
        "duty_offset_s": (duty - 0.5) * UI,
        "pump_a": ctrl["pump_a"], "hold_v": ctrl["hold_v"], "hold_r_ohm": ctrl["hold_r_ohm"],
        "leak_a": ctrl["leak_a"], "leak_locked_a": ctrl["leak_locked_a"],
        "filter_r_ohm": ctrl["filter_r_ohm"], "filter_c_f": ctrl["filter_c_f"],
        "filter_c2_f": ctrl["filter_c2_f"],
        "sd_assert_v": detect["assert_v"], "sd_deassert_v": detect["deassert_v"],
        "ctrl_min_v": tables["ctrl_min_v"], "ctrl_max_v": tables["ctrl_max_v"],
    }
    for code, stage in front["ctle"].items():
        params[f"ctle_c{code}_gain"] = stage["gain"]
        params[f"ctle_c{code}_fz_hz"] = stage["fz_hz"]
        params[f"ctle_c{code}_fp1_hz"] = stage["fp1_hz"]
        params[f"ctle_c{code}_fp2_hz"] = stage["fp2_hz"]
    title = (f"fitted at {inputs.get('corner', 'unnamed')} by bench/training.py from block runs on the "
             "schematic; noise and jitter are assumed")
    path = write_params(folder / "params", params, steps, tables["bands"], title)
    return {"params": path, "values": params, "frontend": front, "ctrl": ctrl, "detector": detector,
            "sig_det": detect,
            "detector_fit": gain, "tables": tables, "duty_cycle": duty, "boost_check": boost_check(ac)}


def signal_detect(inputs, folder):
    """sig_det's assert and deassert levels at the corner, from the sig_det bench's own run."""
    import sig_det
    try:
        return sig_det.measure_detector(inputs["header"], inputs["cells"], folder, inputs["vcc"], inputs["vdd"])
    except sig_det.SigDetError as error:
        raise TrainingError(f"sig_det: {error}") from None


# ---------------------------------------------------------------------------
# Model for the lane bench
# ---------------------------------------------------------------------------
def lane_training(inputs, folder):
    """The model fitted at the corner, and the band and boost code that the logic finds on it.

    The lane needs the long channel alone and the core's lock point, so the
    short channel's step is left out, the sweep has two points beside the
    lock runs, and the flop window is found from the same seed.
    """
    folder = pathlib.Path(folder).resolve()
    found = fit_blocks(inputs, folder / "fit", channels=("long",), sweep_ps=LANE_SWEEP_PS, window=True)
    run = train(found["params"], folder / "model", "long", "low")
    if not run["locked"]:
        raise TrainingError("the logic did not lock on the model of the long channel from ctrl low")
    quiet = variant(found["params"], folder / "quiet", driver_rj_s=0.0, vco_rj_s=0.0, noise_v_rms=0.0)
    return {"band": run["band"], "boost": run["boost"], "lock_time_us": run["lock_time_us"],
            "lock": found["detector"], "boost_check": found["boost_check"], "params": found["params"],
            "sig_det": found["sig_det"], "values": found["values"], "ctle": found["frontend"]["ctle"],
            "quiet": quiet, "vco_cpu_s": float(found["tables"].get("cpu_s", 0.0))}


# ---------------------------------------------------------------------------
# Model runs with the logic
# ---------------------------------------------------------------------------
_model_cpu = {"seconds": 0.0}
_model_lock = threading.Lock()
_build_lock = threading.Lock()


def model_cpu():
    """Process seconds of every Verilator build and model run of this process so far."""
    return _model_cpu["seconds"]


def model_sources():
    sources = [ROOT / "model" / "lane_params.sv"]
    sources += sorted(path for path in (ROOT / "model").glob("*.sv") if path.name != "lane_params.sv")
    sources += sorted((ROOT / "rtl").glob("*.sv"))
    sources.append(ROOT / "bench" / "training_top.sv")
    for path in sources[:1] + sources[-1:]:
        if not path.is_file():
            raise TrainingError(f"{path} is missing")
    if not any(path.name == "lane_model.sv" for path in sources):
        raise TrainingError("model/lane_model.sv is missing")
    if not any(path.name == "remcdr_ctrl.sv" for path in sources):
        raise TrainingError("rtl/remcdr_ctrl.sv is missing")
    return sources


def timed(command, **options):
    """subprocess.run with the kernel's CPU count of this one process, safe beside other threads."""
    with tempfile.TemporaryFile("w+") as out, tempfile.TemporaryFile("w+") as err:
        process = subprocess.Popen(command, stdout=out, stderr=err, text=True, **options)
        code, seconds = spice.reap(process)
        out.seek(0)
        err.seek(0)
        done = subprocess.CompletedProcess(command, code, out.read(), err.read())
    with _model_lock:
        _model_cpu["seconds"] += seconds
    return done


def model_binary(folder):
    """Verilator build of the logic on the model, once for each run folder."""
    with _build_lock:
        return _model_build(pathlib.Path(folder).resolve() / "model_build")


def _model_build(build):
    binary = build / "Vtraining_top"
    if binary.is_file():
        return binary
    build.mkdir(parents=True, exist_ok=True)
    command = ["verilator", "--binary", "--timing", "-j", "1", "-Wno-fatal", "--top-module", "training_top",
               "-Mdir", str(build)] + [str(path) for path in model_sources()]
    try:
        done = timed(command, cwd=build, env=dict(os.environ, TMPDIR="/tmp"))
    except OSError as error:
        raise TrainingError(f"verilator could not start: {error}") from None
    (build / "build.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not binary.is_file():
        raise TrainingError(f"the Verilator build failed; see {build / 'build.log'}")
    return binary


def run_model(params_dir, root, name, plusargs):
    """One model run in root/name with the binary built in root."""
    binary = model_binary(root)
    folder = pathlib.Path(root).resolve() / name
    folder.mkdir(parents=True, exist_ok=True)
    command = [str(binary), f"+params={pathlib.Path(params_dir).resolve()}", "+seed=1", *plusargs]
    done = timed(command, cwd=folder)
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(" ".join(command) + "\n" + text)
    if done.returncode != 0 or re.search(r"%(Fatal|Error)", text):
        raise TrainingError(f"model run {name} failed; see {folder / (name + '.log')}")
    figures = printed_figures(text)
    if "end_ns" not in figures or "reset_ns" not in figures:
        raise TrainingError(f"model run {name} ended without its summary; see {folder / (name + '.log')}")
    return figures


def printed_figures(text):
    figures = {}
    for line in text.splitlines():
        found = re.match(r"^\s*(\w+) = (-?[\d.eE+-]+)\s*$", line)
        if found:
            figures[found.group(1)] = float(found.group(2))
    return figures


def read_trace(path):
    """time_ns, band, ctrl_v, boost, pd_en, phase_error_ui, sd, state and counting, phase errors nan where none."""
    return read_rows(path, TRACE_COLUMNS)


# ---------------------------------------------------------------------------
# Sequencer states and the phases of a lock
# ---------------------------------------------------------------------------
STATE_PHASES = {
    "ST_START":      "start",
    "ST_IDLE":       "start",
    "ST_BAND":       "band",
    "ST_BAND_PICK":  "band",
    "ST_TRIM":       "trim",
    "ST_TRIM_PULSE": "trim",
    "ST_WAIT_SD":    "trim",
    "ST_PULLIN":     "pullin",
    "ST_BOOST":      "boost",
    "ST_BOOST_PICK": "boost",
    "ST_QUAL":       "qual",
    "ST_LOCKED":     "locked",
    "ST_FAIL":       "fail",
}
LOCK_PHASES = {"hold": "hold", "band": "band search", "trim": "trim", "pullin": "pull-in",
               "boost": "boost search", "qual": "qualification"}


def sequencer_states(path=ROOT / "rtl" / "lane_seq.sv"):
    """Phase of every state code of lane_seq, read from its state enum."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise TrainingError(f"{path} is missing")
    codes = {name: int(code) for name, code in re.findall(r"\b(ST_\w+)\s*=\s*4'd(\d+)", path.read_text())}
    if set(codes) != set(STATE_PHASES):
        missing = sorted(set(STATE_PHASES) - set(codes))
        unknown = sorted(set(codes) - set(STATE_PHASES))
        raise TrainingError(f"{path} states differ from the phase table (missing {missing}, unknown {unknown})")
    return {code: STATE_PHASES[name] for name, code in codes.items()}


def lock_phases(trace, reset_ns, end_ns, states=None):
    """Time in each phase from reset to end_ns, read from the sequencer state in the trace.

    A band search is held until its first count window starts, and every
    entry into the band search after the first is a restart.
    """
    states = states or sequencer_states()
    time_ns, state, counting = trace[:, 0], trace[:, 7], trace[:, 8]
    inside = (time_ns > reset_ns) & (time_ns <= end_ns)
    if not inside.any():
        raise TrainingError(f"the trace holds no row between {reset_ns:.1f} and {end_ns:.1f} ns")
    if time_ns[inside][-1] < end_ns - TRACE_ROW_NS:
        raise TrainingError(f"the trace stops at {time_ns[inside][-1]:.1f} ns, before {end_ns:.1f} ns")
    spans = np.diff(np.concatenate([[reset_ns], time_ns[inside]]))
    totals = dict.fromkeys(["start", *LOCK_PHASES, "locked", "fail"], 0.0)
    searches, previous, counted = 0, None, False
    for span, code, count, at in zip(spans, state[inside], counting[inside], time_ns[inside]):
        if int(code) not in states:
            raise TrainingError(f"the trace holds sequencer state {code:g} at {at:.1f} ns, "
                                "which rtl/lane_seq.sv does not name")
        phase = states[int(code)]
        if phase == "band" and previous != "band":
            searches += 1
            counted = False
        counted = counted or count > 0.5
        totals["hold" if phase == "band" and not counted else phase] += float(span)
        previous = phase
    return {"phases_ns": totals, "searches": searches}


def lock_held(trace, states=None):
    """True when pd_en stays high from its first rise to the end and the band search never restarts."""
    states = states or sequencer_states()
    pd_en = trace[:, 4] > 0.5
    if not pd_en.any():
        return False
    first = int(np.argmax(pd_en))
    phases = [states.get(int(code), "unknown") for code in trace[first:, 7]]
    return bool(np.all(pd_en[first:]) and all(phase in ("pullin", "boost", "qual", "locked")
                                              for phase in phases))


def phase_error_after(trace, locked_ns, span_ns=PHASE_SPAN_NS):
    """Largest phase error magnitude over span_ns after lock; nan when the trace stops short."""
    time_ns, error = trace[:, 0], trace[:, 5]
    window = (time_ns > locked_ns) & (time_ns <= locked_ns + span_ns)
    if time_ns[-1] < locked_ns + span_ns - TRACE_ROW_NS or not window.any():
        return math.nan
    values = error[window]
    if np.count_nonzero(np.isfinite(values)) < values.size / 2:
        return math.inf
    return float(np.nanmax(np.abs(values)))


def lock_verdict(trace, figures, states=None):
    """Lock time of a run that locked and held, or nan with the reason it has none."""
    states = states or sequencer_states()
    reset_ns, locked = figures["reset_ns"], "locked_ns" in figures
    end_ns = figures["locked_ns"] if locked else figures["end_ns"]
    found = lock_phases(trace, reset_ns, end_ns, states)
    phases, searches = found["phases_ns"], found["searches"]
    if searches == 0:
        raise TrainingError("the sequencer never entered its band search")
    counted_ns = sum(phases[name] for name in LOCK_PHASES if name != "boost")
    verdict = {"phases_ns": phases, "restarts": searches - 1, "lock_time_us": math.nan,
               "true_time_us": counted_ns / 1e3 if locked else math.nan, "problem": None}

    # the logic counts the same time in ref cycles, which checks the state decoding
    if locked:
        if "lock_cycles" not in figures:
            raise TrainingError("the model run printed locked_ns without lock_cycles")
        logic_ns = figures["lock_cycles"] * REF_NS
        if abs(logic_ns - counted_ns) > COUNT_TOL_NS:
            raise TrainingError(f"the trace gives {counted_ns:.0f} ns from the band search to lock, "
                                f"the logic's own count {logic_ns:.0f} ns")

    if not locked:
        verdict["problem"] = (f"never locked in {(end_ns - reset_ns) / 1e3:.2f} us after reset, "
                              f"{searches} band searches" + (", fail asserted" if phases["fail"] else ""))
    elif searches > 1:
        verdict["problem"] = (f"restarted the band search {searches - 1} times before lock, "
                              f"{counted_ns / 1e3:.2f} us from the first band search")
    elif not lock_held(trace, states):
        verdict["problem"] = "lost lock or dropped pd_en after its first rise"
    else:
        verdict["lock_time_us"] = counted_ns / 1e3
    return verdict


def train(params_dir, folder, channel="long", ctrl_start="mid", sj_uipp=0.0, after_lock_us=0.0,
          run_us=LOCK_LIMIT_US, tag=""):
    """Lock from reset with the real logic; returns band, boost, lock time and its phases."""
    folder = pathlib.Path(folder).resolve()
    name = f"lock_{channel}_{ctrl_start}" + (f"_sj{sj_uipp:g}" if sj_uipp else "") + tag
    trace = folder / name / "trace.txt"
    plusargs = [f"+channel={channel}", f"+ctrl_start={ctrl_start}", f"+run_us={run_us:g}",
                f"+after_lock_us={after_lock_us:g}", f"+trace={trace}"]
    if sj_uipp:
        plusargs += [f"+sj_uipp={sj_uipp:g}", f"+sj_hz={SJ_HZ:g}"]
    if trace.exists():
        trace.unlink()
    figures = run_model(params_dir, folder, name, plusargs)
    table = read_trace(trace)
    states = sequencer_states()
    verdict = lock_verdict(table, figures, states)
    locked = "locked_ns" in figures
    locked_ns = figures.get("locked_ns", math.nan)
    return {"held": locked and lock_held(table, states),
            "band": int(figures.get("band", -1)), "boost": int(figures.get("boost", -1)),
            "lock_time_us": verdict["lock_time_us"], "true_time_us": verdict["true_time_us"],
            "problem": verdict["problem"], "restarts": verdict["restarts"],
            "phases_us": {phase: value / 1e3 for phase, value in verdict["phases_ns"].items()},
            "boost_search_us": verdict["phases_ns"]["boost"] / 1e3,
            "phase_error_ui": phase_error_after(table, locked_ns) if locked else math.nan,
            "locked_ns": locked_ns, "locked": locked, "trace": trace}


def model_ctle_wave(params_dir, folder, bits, code):
    """The model's CTLE output for the given bits at one boost code, 16 points a UI."""
    if len(bits) < 16 or any(bit not in (0, 1) for bit in bits):
        raise TrainingError("the bits must be at least 16 values of 0 and 1")
    name = f"ctle_code{code}"
    here = pathlib.Path(folder).resolve() / name
    here.mkdir(parents=True, exist_ok=True)
    (here / "bits.txt").write_text("".join(str(bit) for bit in bits) + "\n")
    dump = here / "ctle.txt"
    if dump.exists():
        dump.unlink()
    run_us = (len(bits) + STEP_UI) * UI * 1e6 + 0.1
    run_model(params_dir, folder, name, [f"+bits={here / 'bits.txt'}", f"+fixed_boost={code}",
                                         f"+run_us={run_us:.4f}", f"+ctle_dump={dump}"])
    table = read_table(dump, 2)
    keep = np.concatenate([[True], np.diff(table[:, 0]) > 0])
    return table[keep, 0], table[keep, 1]


# ---------------------------------------------------------------------------
# Model detector gain, open loop
# ---------------------------------------------------------------------------
OPEN_LOOP_MODULES = ("lane_params.sv", "channel.sv", "ctle.sv", "lim_buf.sv", "detector.sv", "pump.sv")


def open_loop_build(folder, model_dir=ROOT / "model"):
    """Icarus image of the model's data path, detector and vtoi behind a forced clock."""
    sources = [pathlib.Path(model_dir) / name for name in OPEN_LOOP_MODULES]
    sources.append(ROOT / "bench" / "detector_top.sv")
    for path in sources:
        if not path.is_file():
            raise TrainingError(f"{path} is missing")
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "detector_top.vvp"
    if image.exists():
        image.unlink()
    command = ["iverilog", "-g2012", "-s", "detector_top", "-o", str(image)] + [str(path) for path in sources]
    try:
        done = timed(command, cwd=folder)
    except OSError as error:
        raise TrainingError(f"iverilog could not start: {error}") from None
    (folder / "build.log").write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0 or not image.is_file():
        raise TrainingError(f"the Icarus build of detector_top failed; see {folder / 'build.log'}")
    return image


def model_detector_gain(params_dir, folder, channel="long", boost=4, model_dir=ROOT / "model"):
    """K_PD of the model's detector and vtoi, with the clock forced about the model's lock point.

    The mean ctrl current is taken at the lock point and OPEN_LOOP_PS either
    side, on PRBS7 through the channel, CTLE and limiting buffer.
    """
    folder = pathlib.Path(folder).resolve()
    image = open_loop_build(folder, model_dir)
    command = ["vvp", "-n", str(image), f"+params={pathlib.Path(params_dir).resolve()}", "+seed=1",
               f"+channel={channel}", f"+boost={boost}", f"+span_ps={OPEN_LOOP_PS:g}"]
    try:
        done = timed(command, cwd=folder)
    except OSError as error:
        raise TrainingError(f"vvp could not start: {error}") from None
    text = done.stdout + done.stderr
    log = folder / "detector_top.log"
    log.write_text(" ".join(command) + "\n" + text)
    if done.returncode != 0 or re.search(r"(?i)fatal|error", text):
        raise TrainingError(f"the open-loop detector run failed; see {log}")
    figures = printed_figures(text)
    names = [f"point{index}_{kind}" for index in range(3) for kind in ("phase_ps", "current_a")]
    missing = [name for name in ["lock_phase_ps", "end_ns"] + names if name not in figures]
    if missing:
        raise TrainingError(f"the open-loop detector run printed no {', '.join(missing)}; see {log}")
    phase = [figures[f"point{index}_phase_ps"] for index in range(3)]
    current = [figures[f"point{index}_current_a"] for index in range(3)]
    gain = fit.detector_gain(phase, current, 0.0, UI, SLOPE_SPAN_PS)
    slope_per_ps = gain["kpd_a_per_rad"] * 2 * math.pi / (UI * 1e12)
    return {"phase_ps": phase, "current_a": current, "lock_phase_ps": figures["lock_phase_ps"],
            "kpd_a_per_rad": gain["kpd_a_per_rad"], "zero_error_ps": -gain["offset_a"] / slope_per_ps}


def sweep_kpd(detector):
    """K_PD of the core bench's sweep, the line through its points near the lock."""
    return fit.detector_gain(detector["phase_ps"], detector["ctrl_current_a"], detector["lock_phase_ps"],
                             UI, SLOPE_SPAN_PS)["kpd_a_per_rad"]


def kpd_check(model_kpd, sweep_kpd, limit_pct=KPD_LIMIT_PCT):
    """Signed difference of the model's K_PD from the sweep's in %, failing beyond limit_pct."""
    if not (math.isfinite(model_kpd) and math.isfinite(sweep_kpd) and sweep_kpd != 0.0):
        raise TrainingError(f"K_PD of the model ({model_kpd!r}) or the sweep ({sweep_kpd!r}) is not usable")
    difference = 100.0 * (model_kpd - sweep_kpd) / abs(sweep_kpd)
    if abs(difference) > limit_pct:
        raise TrainingError(f"the model's open-loop K_PD of {model_kpd * 1e6:.3f} uA/rad differs from the "
                            f"core sweep's {sweep_kpd * 1e6:.3f} uA/rad by {difference:+.1f} %, "
                            f"more than {limit_pct:g} %")
    return difference


# ---------------------------------------------------------------------------
# Lock runs of the blocks bench
# ---------------------------------------------------------------------------
def report_lock(figures, channel, start, run):
    """Prints the phases of one lock run and adds them to the figures."""
    label = f"{channel}_{start}"
    phases = run["phases_us"]
    for phase in LOCK_PHASES:
        figures[f"lock_{label}_{phase}_us"] = phases[phase]
    figures[f"lock_{label}_restarts"] = run["restarts"]
    listed = ", ".join(f"{text} {phases[phase]:.2f}" for phase, text in LOCK_PHASES.items())
    head = f"lock {channel} from ctrl {start}: "
    if run["problem"]:
        print(head + f"FAILED, {run['problem']}; phases in us: {listed}")
        return
    figures[f"lock_{label}_us"] = run["lock_time_us"]
    figures[f"lock_{label}_phase_error_ui"] = run["phase_error_ui"]
    print(head + f"{run['lock_time_us']:.2f} us to lock in band {run['band']}, boost {run['boost']}, "
          f"without the boost search; phases in us: {listed}; start-up {phases['start']:.2f} us before "
          f"the band search; phase error within {run['phase_error_ui']:.3f} UI over "
          f"{PHASE_SPAN_NS / 1e3:g} us after lock")


def lock_row(times_us):
    """The worst lock time, or nan when any run has none.

    signoff reads a printed nan as no value and fails that row alone, while
    the other rows of the bench are still judged.
    """
    if not times_us or not all(math.isfinite(time) for time in times_us):
        return math.nan
    return max(times_us)


def phase_error_misses(runs):
    """Runs that locked but whose phase error leaves PHASE_LIMIT_UI after lock, or cannot be read."""
    misses = []
    for (channel, start), run in runs.items():
        error = run["phase_error_ui"]
        if run["locked"] and not error <= PHASE_LIMIT_UI:
            misses.append(f"{channel} from ctrl {start}: {error:.3f} UI")
    return misses


# ---------------------------------------------------------------------------
# Blocks bench figures
# ---------------------------------------------------------------------------
def model_eye(params_dir, folder, code, periods=3, margin_v=EYE_MARGIN_V):
    """Noise-free eye of the model at the CTLE output over whole PRBS7 periods.

    The edges are where the eye clears margin_v either side of the threshold.
    The CTLE output lies ahead of lim_buf's gain, so a margin taken here is
    larger at the latch.
    """
    bits = spice.prbs7(127 * (periods + 1))
    t, v = model_ctle_wave(params_dir, folder, bits, code)

    # The first period carries the channel delay and the start from rest.
    start = jitter.bit_start(t, v, UI, bits[:64], 127 * UI)
    edges = jitter.eye_edges(t, v, UI, bits, start, 127 * (periods - 1), margin_v=margin_v)
    return edges, t, v


def noise_gain(stage, high=BIT_RATE / 2):
    """rms gain of the two fitted stages over the band up to high, for white input noise."""
    frequency = np.linspace(0.0, high, 2001)
    response = fit.pole_zero_response(frequency, stage["gain"], stage["fz_hz"], stage["fp1_hz"],
                                      stage["fp2_hz"]) ** 2
    return float(np.sqrt(np.mean(np.abs(response) ** 2)))


def crossing_slope(t, v):
    """Mean |dv/dt| at the zero crossings of a wave."""
    high = v > 0
    index = np.nonzero(high[1:] != high[:-1])[0]
    if index.size == 0:
        raise TrainingError("the wave never crosses zero")
    return float(np.mean(np.abs((v[index + 1] - v[index]) / (t[index + 1] - t[index]))))


def after_lock(trace, locked_ns, settle_ns=SETTLE_NS):
    """Times in s and phase errors in UI over whole jitter periods, from settle_ns after lock."""
    time_ns, error = trace[:, 0], trace[:, 5]
    keep = (time_ns >= locked_ns + settle_ns) & np.isfinite(error)
    if keep.sum() < 2:
        raise TrainingError("the trace holds no phase error after lock")
    return jitter.whole_periods(time_ns[keep] * 1e-9, error[keep], 1 / SJ_HZ)


def tracking_error(trace, locked_ns, settle_ns=SETTLE_NS):
    """Phase errors over whole jitter periods, from settle_ns after lock to the end."""
    _, values, periods = after_lock(trace, locked_ns, settle_ns)
    return values, periods


def tracking_peak(trace, locked_ns, settle_ns=SETTLE_NS):
    """Peak of the phase error's component at the jitter frequency, in UI."""
    times, values, _ = after_lock(trace, locked_ns, settle_ns)
    return jitter.sine_fit(times, values, SJ_HZ)["amplitude"]


def random_jitter_s(values, stage, t, v):
    """rms random jitter at the sampler: driver and VCO as assumed, input noise through the CTLE.

    Returns (total, part from the input noise), in s.
    """
    noise = values["noise_v_rms"] * noise_gain(stage) / crossing_slope(t, v)
    total = math.sqrt(values["driver_rj_s"] ** 2 + values["vco_rj_s"] ** 2 + noise ** 2)
    return total, noise


def sj_trial(params_dir, folder, label, amplitude, eyes, records):
    """Tolerance estimated from one lock run under jitter, None when lock is missed or lost.

    The run repeats the boost search, so its estimate uses the eye and random
    jitter of the code that it ended on. Each call appends its record.
    """
    run = train(params_dir, folder, "long", "low", sj_uipp=amplitude, after_lock_us=SJ_HOLD_US,
                run_us=LOCK_LIMIT_US + SJ_HOLD_US, tag=f"_{label}")
    record = {"amplitude": amplitude, "held": bool(run["held"])}
    records.append(record)
    if not run["held"]:
        return None
    code = run["boost"]
    if code not in eyes:
        raise TrainingError(f"the jitter run at {amplitude:g} UIpp ended on boost code {code}, "
                            "which has no model eye")
    eye = eyes[code]
    trace = read_trace(run["trace"])
    error, periods = tracking_error(trace, run["locked_ns"])
    sigma = eye["sigma_s"] / UI
    record.update(boost=code, band=run["band"], periods=periods,
                  ber=jitter.ber(error, eye["left"], eye["right"], sigma),
                  tracking_ui=tracking_peak(trace, run["locked_ns"]))
    return jitter.tolerance(error, amplitude, eye["left"], eye["right"], sigma)


def ctrl_at_lock(run):
    """ctrl voltage of a lock run's trace at its lock."""
    trace = read_trace(run["trace"])
    before = trace[:, 0] <= run["locked_ns"]
    if not before.any():
        raise TrainingError("the trace ends before the lock")
    return float(trace[before, 2][-1])


def ctrl_load_deck(inputs, band, ctrl_v):
    """Two copies of vtoi in lock: one with vco_core on ctrl for the node's load, one driven for its response."""
    vdd = inputs["vdd"]
    bands = [f"vband{bit} band{bit} 0 {vdd if band >> bit & 1 else 0}" for bit in range(3)]
    return "\n".join([
        "* remcdr ctrl node load and vtoi response in lock",
        includes(inputs),
        supplies(),
        *bands,
        "vpden pd_en 0 {vdd}",
        "vup acq_up 0 0",
        "vdn acq_dn 0 0",
        "* detector outputs balanced at the data level",
        "vprop_p prop_p 0 {vcc-0.15}",
        "vprop_n prop_n 0 {vcc-0.15}",
        "vref_p ref_p 0 {vcc-0.15}",
        "vref_n ref_n 0 {vcc-0.15}",
        "",
        "* load: ctrl pinned at its lock voltage, the resistor adds no susceptance",
        "xbias en nbias qbias vcc vdd 0 bias",
        "xvtoi prop_p prop_n ref_p ref_n pd_en acq_up acq_dn ctrl qbias vcc vdd 0 vtoi",
        "xvco ctrl band0 band1 band2 out_p out_n nbias qbias vcc vdd 0 vco_core",
        f"vpin pin 0 {ctrl_v:.4f}",
        f"rpin pin ctrl {CTRL_HOLD_R:g}",
        "iac 0 ctrl dc 0 ac 1",
        "",
        "* response: prop driven, output current into a source at the lock voltage",
        "xbiasr en nbiasr qbiasr vcc vdd 0 bias",
        "xvtoir propr_p propr_n ref_p ref_n pd_en acq_up acq_dn ctrlr qbiasr vcc vdd 0 vtoi",
        "vpropr_p propr_p 0 dc {vcc-0.15} ac 0.5",
        "vpropr_n propr_n 0 dc {vcc-0.15} ac 0.5 180",
        f"vctrlr ctrlr 0 {ctrl_v:.4f}",
        NODESET,
        ".nodeset v(nbiasr)=0.65 v(qbiasr)=1.15",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"ac dec {AC_POINTS} {CTRL_LOW_HZ:g} {CTRL_HIGH_HZ:g}",
        "wrdata ctrl_load.txt real(v(ctrl)) imag(v(ctrl))",
        "wrdata vtoi_response.txt real(i(vctrlr)) imag(i(vctrlr))",
        "rusage all",
        ".endc",
        ".end",
        "",
    ])


def ctrl_load(inputs, folder, band, ctrl_v):
    """Capacitance on ctrl beside loop_filter, and vtoi's response from prop to ctrl current.

    Returns dict(load_f, frequency, vtoi), vtoi complex and normalised to
    its lowest frequency.
    """
    folder = pathlib.Path(folder)
    spice.run(ctrl_load_deck(inputs, band, ctrl_v), folder, "ctrl_load", ["ctrl_load.txt", "vtoi_response.txt"])
    response = read_table(folder / "vtoi_response.txt", 3)
    values = response[:, 1] + 1j * response[:, 2]
    if np.any(values == 0):
        raise TrainingError("vtoi gives no current into ctrl at some frequency of its response")
    return {"load_f": load_capacitance(folder / "ctrl_load.txt", CTRL_LOAD_HZ),
            "frequency": response[:, 0], "vtoi": values / values[0]}


def load_capacitance(path, frequency_hz):
    """C = Im(1/Z) / w at frequency_hz, from an AC run's rows of frequency, real and imaginary Z."""
    rows = read_table(path, 3)
    near = np.nonzero(np.isclose(rows[:, 0], frequency_hz, rtol=1e-6))[0]
    if near.size != 1:
        raise TrainingError(f"{path} holds no single row at {frequency_hz:.4g} Hz")
    impedance = complex(rows[near[0], 1], rows[near[0], 2])
    if impedance == 0:
        raise TrainingError(f"{path} holds an impedance of zero")
    capacitance = (1 / impedance).imag / (2 * math.pi * frequency_hz)
    if capacitance <= 0:
        raise TrainingError(f"the load in {path} is not capacitive ({capacitance:.3g} F)")
    return capacitance


def local_tuning_gain(rows, target_hz=BIT_RATE, span_v=KVCO_SPAN_V):
    """K_VCO of a band where it runs at target_hz, from its table rows near there."""
    ctrl = np.array([row[0] for row in rows])
    freq = np.array([row[1] for row in rows])
    if not freq.min() <= target_hz <= freq.max():
        raise TrainingError(f"the band found runs {freq.min():.4g} to {freq.max():.4g} Hz, "
                            f"not through {target_hz:.4g} Hz")
    order = np.argsort(freq)
    lock = float(np.interp(target_hz, freq[order], ctrl[order]))
    return fit.tuning_gain(ctrl, freq, lock - span_v, lock + span_v)


def blocks(inputs):
    """Figures of the blocks bench at the corner of inputs."""
    folder = pathlib.Path(inputs["folder"]).resolve() / "blocks"
    model_start = _model_cpu["seconds"]
    spice_start = spice.cpu_total()
    reused_start = runcache.reused_cpu()
    process_start = os.times()
    found = fit_blocks(inputs, folder / "fit")
    params_dir, values = found["params"], found["values"]
    figures = {"sd_assert_mvppd": values["sd_assert_v"] * 1e3, "sd_deassert_mvppd": values["sd_deassert_v"] * 1e3}

    # loop
    tables = found["tables"]
    kpd = values["kpd_a_per_rad"]
    figures["boost_check_code"] = found["boost_check"][0]

    # model detector open loop against the core sweep
    model = model_detector_gain(params_dir, folder / "open_loop", "long", found["boost_check"][0])
    swept = sweep_kpd(found["detector"])
    figures["kpd_fitted_a_per_rad"] = kpd
    figures["kpd_model_a_per_rad"] = model["kpd_a_per_rad"]
    figures["kpd_sweep_a_per_rad"] = swept
    figures["kpd_model_zero_error_ps"] = model["zero_error_ps"]
    print(f"K_PD: model open loop {model['kpd_a_per_rad'] * 1e6:.3f} uA/rad at {OPEN_LOOP_PS:g} ps either "
          f"side of its lock point, core sweep {swept * 1e6:.3f} uA/rad within {SLOPE_SPAN_PS:g} ps of its lock")
    figures["kpd_difference_pct"] = kpd_check(model["kpd_a_per_rad"], swept)
    print(f"K_PD difference {figures['kpd_difference_pct']:+.1f} %, limit {KPD_LIMIT_PCT:g} %")

    # lock from both ends of the ctrl range on both channels
    model_binary(folder / "model")
    starts = [(channel, start) for channel in ("long", "short") for start in ("low", "high")]
    with concurrent.futures.ThreadPoolExecutor(max_workers=MODEL_WORKERS) as pool:
        jobs = {key: pool.submit(train, params_dir, folder / "model", *key, after_lock_us=AFTER_LOCK_US)
                for key in starts}
        runs = {key: job.result() for key, job in jobs.items()}
    for channel in ("long", "short"):
        for start in ("low", "high"):
            report_lock(figures, channel, start, runs[(channel, start)])
        figures[f"lock_time_{channel}_us"] = lock_row([runs[(channel, start)]["lock_time_us"]
                                                       for start in ("low", "high")])
    misses = phase_error_misses(runs)
    if misses:
        raise TrainingError(f"phase error over {PHASE_SPAN_NS / 1e3:g} us after lock above "
                            f"{PHASE_LIMIT_UI:g} UI: {'; '.join(misses)}")
    chosen = runs[("long", "low")]
    if not chosen["locked"]:
        raise TrainingError("the long channel never locked, so no jitter tolerance can be estimated")
    band, boost = chosen["band"], chosen["boost"]
    figures["band_long"] = band
    figures["boost_long"] = boost
    figures["band_short"] = runs[("short", "low")]["band"]
    figures["boost_short"] = runs[("short", "low")]["boost"]

    kvco = local_tuning_gain(tables["bands"][band])
    r, c, c2 = values["filter_r_ohm"], values["filter_c_f"], values["filter_c2_f"]
    loop_figures = jitter.loop(kpd, kvco, r, c)
    figures["kvco_hz_per_v"] = kvco
    figures["filter_r_ohm"] = r
    figures["filter_c_pf"] = c * 1e12
    figures["filter_shunt_pf"] = c2 * 1e12
    figures["loop_fn_hz"] = loop_figures["fn_hz"]
    figures["loop_damping"] = loop_figures["zeta"]
    figures["loop_multiplier_8mhz"] = jitter.loop_multiplier(SJ_HZ, kpd, kvco, r, c, c2)

    # phase margin with the whole shunt on ctrl and vtoi's own lag
    node = ctrl_load(inputs, folder / "ctrl_load", band, ctrl_at_lock(chosen))
    shunt = c2 + node["load_f"]
    vtoi = jitter.measured_response(node["frequency"], node["vtoi"])
    filter_only = jitter.phase_margin(kpd, kvco, r, c, c2)
    margin = jitter.phase_margin(kpd, kvco, r, c, shunt, vtoi)
    figures["ctrl_load_pf"] = node["load_f"] * 1e12
    figures["loop_shunt_pole_hz"] = jitter.shunt_pole(r, c, shunt)
    figures["loop_phase_margin_filter_deg"] = filter_only["margin_deg"]
    figures["vtoi_lag_deg"] = -math.degrees(np.angle(vtoi(margin["crossover_hz"])))
    figures["loop_crossover_hz"] = margin["crossover_hz"]
    figures["loop_phase_margin_deg"] = margin["margin_deg"]

    # eyes of the model at every code, noise and jitter off
    quiet = variant(params_dir, folder / "quiet", driver_rj_s=0.0, vco_rj_s=0.0, noise_v_rms=0.0)
    eyes = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=MODEL_WORKERS) as pool:
        waves = [pool.submit(model_eye, quiet, folder / "model", code) for code in range(8)]
        waves = [job.result() for job in waves]
    for code, (edges, t, v) in enumerate(waves):
        sigma_s, noise_s = random_jitter_s(values, found["frontend"]["ctle"][code], t, v)
        eyes[code] = dict(edges, sigma_s=sigma_s, noise_s=noise_s)
        figures[f"model_eye_c{code}_height_mv"] = edges["height"] * 1e3
        figures[f"model_eye_c{code}_width_ui"] = edges["width"]
    figures["eye_margin_mv"] = EYE_MARGIN_V * 1e3

    # random jitter at the code of the lock run
    figures["assumed_driver_rj_ps"] = values["driver_rj_s"] * 1e12
    figures["assumed_vco_rj_ps"] = values["vco_rj_s"] * 1e12
    figures["assumed_noise_mv_rms"] = values["noise_v_rms"] * 1e3
    figures["noise_jitter_ps"] = eyes[boost]["noise_s"] * 1e12
    figures["rj_total_ps"] = eyes[boost]["sigma_s"] * 1e12

    # jitter tolerance with the detector offset at either limit of its row, both
    # searches at once; each keeps its own printed lines and figures
    def sign_tolerance(sign):
        part, misses, printed = {}, [], []
        say = printed.append
        label = "p5ps" if sign > 0 else "m5ps"
        shifted = variant(params_dir, folder / f"offset_{label}", pd_offset_s=sign * PD_OFFSET_LIMIT)
        records = []
        _, history = jitter.search_tolerance(
            lambda amplitude: sj_trial(shifted, folder / "model", label, amplitude, eyes, records),
            SJ_RUN_UIPP, highest_uipp=SJ_MAX_UIPP)
        for index, ((amplitude, estimate), record) in enumerate(zip(history, records)):
            part[f"jtol_{label}_run{index}_uipp"] = amplitude
            if estimate is None:
                say(f"jitter {sign * 5:+d} ps run {index}: {amplitude:.3g} UIpp, lock lost or never reached")
                continue
            code = record["boost"]
            kvco_run = local_tuning_gain(tables["bands"][record["band"]])
            check = jitter.tracking_check(amplitude, record["tracking_ui"],
                                          jitter.loop_multiplier(SJ_HZ, kpd, kvco_run, r, c, c2),
                                          TRACKING_LIMIT)
            part[f"jtol_{label}_run{index}_ber"] = record["ber"]
            part[f"jtol_{label}_run{index}_boost"] = code
            part[f"jtol_{label}_run{index}_tracking_pct"] = check["error_pct"]
            part[f"jtol_{label}_periods"] = record["periods"]
            say(f"jitter {sign * 5:+d} ps run {index}: {amplitude:.3g} UIpp, estimate {estimate:.3f} UIpp "
                f"on the eye of boost code {code}" + (f" (the lock run chose {boost})" if code != boost else "")
                + f", multiplier {check['measured']:.2f} in the model against {check['expected']:.2f} "
                f"of the fitted loop ({check['error_pct']:+.1f} %)")

        # The tracking is compared at the row's amplitude, or lower where the
        # fitted loop expects more than TRACKING_UI of error there, because the
        # detector leaves its linear range and the trace wraps at half a UI.
        limit = jitter.capped_tolerance(history)
        expected = multiplier
        probe = min(SJ_RUN_UIPP, 2 * expected * TRACKING_UI)
        if probe == SJ_RUN_UIPP:
            record = records[0]
        else:
            run = train(shifted, folder / "model", "long", "low", sj_uipp=probe, after_lock_us=SJ_HOLD_US,
                        run_us=LOCK_LIMIT_US + SJ_HOLD_US, tag=f"_{label}_tracking")
            record = {"held": bool(run["held"])}
            if run["held"]:
                record.update(band=run["band"],
                              tracking_ui=tracking_peak(read_trace(run["trace"]), run["locked_ns"]))
        part[f"tracking_{label}_uipp"] = probe
        if record["held"]:
            kvco_run = local_tuning_gain(tables["bands"][record["band"]])
            check = jitter.tracking_check(probe, record["tracking_ui"],
                                          jitter.loop_multiplier(SJ_HZ, kpd, kvco_run, r, c, c2), TRACKING_LIMIT)
            part[f"tracking_{label}_multiplier"] = check["measured"]
            part[f"tracking_{label}_error_pct"] = check["error_pct"]
            say(f"jitter {sign * 5:+d} ps tracking at {probe:.3g} UIpp: multiplier {check['measured']:.2f} in "
                f"the model against {check['expected']:.2f} of the fitted loop ({check['error_pct']:+.1f} %)")
            if not check["within"]:
                misses.append(f"{sign * 5:+d} ps at {probe:.3g} UIpp: {check['measured']:.2f} against "
                              f"{check['expected']:.2f}")

        # Without lock there is no tracking to compare, which is only
        # acceptable where the tolerance already fails the row.
        else:
            # The probe runs at or below the row's amplitude, so a lock lost
            # there bounds the tolerance, whatever the estimates say.
            capped = jitter.probe_capped(limit, probe, False, SJ_RUN_UIPP)
            say(f"jitter {sign * 5:+d} ps: tracking not compared, lock was lost at {probe:.3g} UIpp"
                + (f", below the estimate of {limit['tolerance']:.3g} UIpp"
                   if capped["limit"] == "probe lost lock" else ""))
            limit = capped
        part[f"jtol_{label}_uipp"] = limit["tolerance"]
        part[f"jtol_{label}_capped"] = int(limit["limit"] != "estimate")
        say(f"jitter {sign * 5:+d} ps tolerance {limit['tolerance']:.3f} UIpp, "
            + {"estimate": "the least estimate, below the largest amplitude run that held lock "
                           f"({limit['largest_held_uipp']:.3g} UIpp)",
               "lost lock": "held below the amplitudes that lost lock, at the largest that held",
               "largest held": "capped at the largest amplitude run that held lock, because the "
                               "estimates lie above it",
               "probe lost lock": "capped at the tracking probe's amplitude, where lock was lost"}[limit["limit"]])
        return part, limit["tolerance"], misses, printed

    multiplier = figures["loop_multiplier_8mhz"]
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        searches = {sign: pool.submit(sign_tolerance, sign) for sign in (+1, -1)}
        searches = {sign: job.result() for sign, job in searches.items()}
    tolerances, misses = {}, []
    for sign in (+1, -1):
        part, tolerances[sign], sign_misses, printed = searches[sign]
        figures.update(part)
        misses += sign_misses
        for line in printed:
            print(line)
    figures["jtol_8mhz_uipp"] = min(tolerances.values())
    if misses:
        raise TrainingError("the model's tracking at 8 MHz is outside "
                            f"{100 * TRACKING_LIMIT:.0f} % of the fitted loop: " + "; ".join(misses))

    # ngspice's own counts for the runs of spice.run, the VCO bench's count for its
    # tables, and the operating system's count of every child process
    figures["fit_ngspice_cpu_s"] = spice.cpu_total() - spice_start
    if "cpu_s" in tables:
        figures["vco_tables_cpu_s"] = float(tables["cpu_s"])
    figures["model_cpu_s"] = _model_cpu["seconds"] - model_start
    process_end = os.times()
    figures["reused_cpu_s"] = runcache.reused_cpu() - reused_start
    figures["blocks_cpu_s"] = (process_end.children_user - process_start.children_user
                               + process_end.children_system - process_start.children_system
                               + figures["reused_cpu_s"])
    return figures
