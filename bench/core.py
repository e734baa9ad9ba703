#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# core.py : core bench, detector lock point against the flop window
# ---------------------------------------------------------------------------
import concurrent.futures
import math
import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import lockpoint  # noqa: E402
import runcache  # noqa: E402
import spice  # noqa: E402
import thermal  # noqa: E402
import xor_delay  # noqa: E402
from spice import UI, prbs7  # noqa: E402,F401

# ---------------------------------------------------------------------------
# Bench constants
# ---------------------------------------------------------------------------
SWING          = spice.CML_SWING
START          = 4 * UI         # clock settles before the first bit
SETTLE_BITS    = 6
LOCK_SETTLE    = 32             # bits, vtoi's collector mirrors settle from the operating point
LOCK_BITS      = 82
SLIDE_STEPS    = 88             # edges per UI of slip
SLIDE_SLIPS    = 2
FIRST_PHASE    = 24.5e-12
BRACKET        = 1.0            # ps past the predicted lock, so a pair brackets it
MAX_LOCK_RUNS  = 4
SWEEP_PS       = (-15.0, -8.0, -3.0, 3.0, 8.0, 15.0)
SLOPE_SPAN_PS  = 8.5
TIME_STEP      = 2.5e-12

# One ctrl level serves every corner. It lies below the locked range (0.78 to
# 1.64 V at typical), so the lock reads up to 0.3 ps early at typical and fast_cold.
CTRL_LOCK      = 0.6            # V
CTRL_RANGE     = (0.0, 2.5)     # V, inside the rails, for REMCDR_CORE_CTRL
HOLD_R         = 50.0           # bench source holding ctrl
WORKERS        = int(os.environ.get("REMCDR_CORE_WORKERS", "2"))   # simulators at once

OUTPUTS = ["data", "clock", "ck", "q", "prop", "ref", "ictrl", "ddel", "half"]

# Detector XORs by name, with their A, B and output waves. Only pd_core's own
# nets are probed, because an extracted pd_core keeps just those names.
XORS = {"prop": ("ddel", "q", "prop"), "ref": ("q", "half", "ref")}

# pd_core latch outputs, started in the state that a steady 1 leaves them in.
# KLU's gmin stepping left the flop of one mismatch sample at its metastable
# point, with the XOR outputs between levels and vtoi 63 uA off balance and its
# sink mirror starved, and that start had not decayed by the end of the run.
LATCHES = ["q", "xcore.mid", "xcore.half", "xcore.duml1", "xcore.duml2"]


class BenchError(RuntimeError):
    pass


def data_pwl(bits, sign, start):
    return spice.data_pwl(bits, sign, start)


def clock_source_lines(node_p, node_n, delay, period=UI):
    try:
        return spice.clock_source_lines(node_p, node_n, delay, period)
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
def includes(header, cells):
    lines = [f'.include "{header}"', f'.include "{cells}"']
    text = pathlib.Path(cells).read_text()
    if not re.search(r"^\s*\.subckt\s+pd_core\b", text, re.IGNORECASE | re.MULTILINE):
        lines.append(f'.include "{ROOT / "netlist" / "pd_core.spice"}"')
    return "\n".join(lines)


def deck(header, cells, bits, delay, period, stop, ctrl=CTRL_LOCK, seed=None):
    # KLU gives the same waveforms here as Sparse 1.3, and both divider
    # latches get initial conditions because KLU flipped a master that had
    # none. The 1 Tohm shunts keep KLU's operating point off a singular
    # matrix at slow_cold, where it failed in every run.
    return "\n".join([
        "* remcdr core bench, pd_core with vtoi, loop_filter and the demux input",
        includes(header, cells),
        "vvcc vcc 0 {vcc}",
        "vvdd vdd 0 {vdd}",
        "ven en 0 {vdd}",
        "vpden pd_en 0 {vdd}",
        "vacqup acq_up 0 0",
        "vacqdn acq_dn 0 0",
        "xbias en nbias qbias vcc vdd 0 bias",
        "",
        "* data and clock",
        spice.data_source_lines("data_p", "data_n", bits, START),
        clock_source_lines("ckin_p", "ckin_n", delay, period),
        "xclk ckin_p ckin_n ck_p ck_n ckd_p ckd_n qbias vcc 0 clk_buf",
        "xcore data_p data_n ck_p ck_n q_p q_n prop_p prop_n ref_p ref_n nbias qbias vcc 0 pd_core",
        "xqbuf q_p q_n qd_p qd_n qbias vcc 0 q_buf",
        "",
        "* detector output held at the locked control voltage",
        "xvtoi prop_p prop_n ref_p ref_n pd_en acq_up acq_dn ctrl qbias vcc vdd 0 vtoi",
        "xfilter ctrl 0 loop_filter",
        f"vhold hold 0 {ctrl:g}",
        f"rhold hold ctrl {HOLD_R:g}",
        "",
        "* demux input: first /2 and first-rank latches, as in demux_1to8",
        "xdm1 div8_n div8_p ckd_p ckd_n div8m_p div8m_n nbias vcc 0 cml_latch",
        "xds1 div8m_p div8m_n ckd_n ckd_p div8_p div8_n nbias vcc 0 cml_latch",
        "xsh1 div8_p div8_n ck8_p ck8_n qbias vcc 0 cml_shift",
        "xm2r1a qd_p qd_n ck8_n ck8_p m2r1a_p m2r1a_n nbias vcc 0 cml_latch units=2",
        "xm2r1b m2r1a_p m2r1a_n ck8_p ck8_n m2r1_p m2r1_n nbias vcc 0 cml_latch units=2",
        "xm2r0a qd_p qd_n ck8_p ck8_n m2r0a_p m2r0a_n nbias vcc 0 cml_latch units=2",
        "xm2r0b m2r0a_p m2r0a_n ck8_n ck8_p m2r0b_p m2r0b_n nbias vcc 0 cml_latch units=2",
        ".ic v(div8_p)={vcc-0.1} v(div8_n)={vcc-0.4} v(div8m_p)={vcc-0.4} v(div8m_n)={vcc-0.1}",
        "",
        "* pd_core latches decided",
        ".ic " + " ".join(f"v({node}_p)={{vcc}} v({node}_n)={{vcc-{SWING:g}}}" for node in LATCHES),
        "",
        "* wire loads",
        "xw_ckd_p ckd_p 0 cparasitic C=19f",
        "xw_ckd_n ckd_n 0 cparasitic C=19f",
        "xw_qd_p qd_p 0 cparasitic C=14f",
        "xw_qd_n qd_n 0 cparasitic C=14f",
        "xw_ck8_p ck8_p 0 cparasitic C=6f",
        "xw_ck8_n ck8_n 0 cparasitic C=6f",
        "xw_ctrl ctrl 0 cparasitic C=20f",
        "",
        ".option klu",
        ".option rshunt=1e12",
        f'.include "{seed}"' if seed else ".nodeset v(nbias)=0.65 v(qbias)=1.15",
        f".tran {TIME_STEP:.2e} {stop:.5e}",
        spice.control(
            "set wr_singlescale",
            "set wr_vecnames",
            "run",
            "let data = v(data_p) - v(data_n)",
            "let clock = v(ckin_p) - v(ckin_n)",
            "let ck = v(ck_p) - v(ck_n)",
            "let q = v(q_p) - v(q_n)",
            "let prop = v(prop_p) - v(prop_n)",
            "let ref = v(ref_p) - v(ref_n)",
            f"let ictrl = (v(ctrl) - v(hold)) / {HOLD_R:g}",
            "let ddel = v(xcore.ddel_p) - v(xcore.ddel_n)",
            "let half = v(xcore.half_p) - v(xcore.half_n)",
            "wrdata core.txt " + " ".join(OUTPUTS)),
        ".end",
    ])


def ngspice(text, folder, rise=None):
    """One core run, on KLU where it works and on Sparse 1.3 where it does not.

    KLU fails the operating point of some mismatch samples and runs out of
    memory on behavioural cells, so a failed KLU run is repeated once on the
    default solver. With rise, every npn13G2 runs with selft=0 at its
    temperature rise.
    """
    folder = pathlib.Path(folder)
    if rise is not None:
        try:
            text = thermal.apply(text, folder, rise)
        except thermal.ThermalError as error:
            raise BenchError(str(error)) from None
    try:
        spice.run(text, folder, "core", outputs=("core.txt",))
    except spice.SpiceError as error:
        if ".option klu\n" not in text:
            raise BenchError(str(error)) from None
        print(f"core run {folder.name}: Sparse 1.3, because the KLU run failed ({error})")
        try:
            spice.run(text.replace(".option klu\n", ""), folder, "core_sparse", outputs=("core.txt",))
        except spice.SpiceError as error:
            raise BenchError(str(error)) from None
    return read_output(folder / "core.txt")


def read_output(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path} was not written")
    lines = path.read_text().split("\n")
    names = lines[0].split() if lines else []
    if names != ["time"] + OUTPUTS:
        raise BenchError(f"{path} has columns {names}, expected time {' '.join(OUTPUTS)}")
    try:
        table = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise BenchError(f"{path} holds a garbled row ({error})") from None
    if table.ndim != 2 or table.shape[0] < 100 or table.shape[1] != len(names):
        raise BenchError(f"{path} is short or ragged")
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path} holds a non-finite value")
    keep = np.concatenate([[True], np.diff(table[:, 0]) > 0])
    return {name: table[keep, index] for index, name in enumerate(names)}


# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------
def window(wave, start):
    keep = wave["time"] >= start
    return {name: values[keep] for name, values in wave.items()}


def quiet_bounds(t, prop, ref):
    """First and last stretches where both XORs sit low, so no pulse is cut."""
    low_prop, low_ref = np.percentile(prop, 2), np.percentile(ref, 2)
    swing = min(np.percentile(prop, 98) - low_prop, np.percentile(ref, 98) - low_ref)
    if swing < 0.1:
        raise BenchError(f"XOR outputs do not toggle ({swing * 1e3:.0f} mV)")
    quiet = (prop < low_prop + 0.2 * swing) & (ref < low_ref + 0.2 * swing)
    change = np.flatnonzero(np.diff(quiet.astype(int))) + 1
    edges = np.concatenate([[0], change, [quiet.size]])
    stretches = [(t[a], t[b - 1]) for a, b in zip(edges[:-1], edges[1:])
                 if quiet[a] and t[b - 1] - t[a] >= 0.3 * UI]
    if len(stretches) < 2:
        raise BenchError("no quiet stretches to bound the XOR average")
    first, last = stretches[0], stretches[-1]
    return (first[0] + first[1]) / 2, (last[0] + last[1]) / 2


def average(t, y, start, stop):
    keep = (t >= start) & (t <= stop)
    return float(np.trapezoid(y[keep], t[keep]) / (t[keep][-1] - t[keep][0]))


def alternating(count):
    return [1 - index % 2 for index in range(count)]


def first_bit_time(data_phase):
    """Start of bit 0 at pd_core's pins, from the mean data crossing."""
    return START + ((data_phase - START + UI / 2) % UI) - UI / 2


def flop_decisions(wave):
    """Clock edges at clk_buf's input and the flop's decision on each."""
    t = wave["time"]
    edges = lockpoint.crossings(t, wave["clock"], edge=+1)
    q_cross = lockpoint.crossings(t, wave["q"])
    delays = []
    for edge in edges:
        following = q_cross[(q_cross > edge) & (q_cross < edge + UI)]
        if following.size:
            delays.append(following[0] - edge)
    if len(delays) < 8:
        raise BenchError("Q does not follow the clock")
    clock_to_q = float(np.median(delays))
    edges = edges[edges + clock_to_q + UI / 2 < t[-1]]
    decided = np.interp(edges + clock_to_q + UI / 2, t, wave["q"]) > 0
    return edges, decided, clock_to_q


def shared_key(kind, header, cells, text, seeded, *values):
    files = [header] + ([seeded["seed"]] if seeded.get("seed") else [])
    rise = sorted(seeded["rise"].items()) if seeded.get("rise") else None
    return runcache.key(kind, text, cells, files, (rise, *values))


def lock_run(header, cells, folder, delay, ctrl=CTRL_LOCK, seeded=None):
    """One lock run, or its result where another bench of the sign-off run made the same run."""
    seeded = seeded or {}
    bits = prbs7(LOCK_BITS)
    stop = START + LOCK_BITS * UI
    text = deck(header, cells, bits, delay, UI, stop, ctrl, seeded.get("seed"))
    digest = lambda: shared_key("core lock run", header, cells, text, seeded, delay, ctrl)  # noqa: E731
    return runcache.shared(digest, folder, lambda: _lock_run(header, cells, folder, delay, ctrl, seeded, text))


def _lock_run(header, cells, folder, delay, ctrl, seeded, text):
    bits = prbs7(LOCK_BITS)
    wave = window(ngspice(text, folder, seeded.get("rise")), START + LOCK_SETTLE * UI)
    t = wave["time"]
    data_phase = lockpoint.mean_crossing(t, wave["data"], UI)
    clock_phase = lockpoint.mean_crossing(t, wave["clock"], UI, edge=+1)
    phase = (clock_phase - data_phase) % UI

    # XOR pulses and ctrl current over the same bits
    start, end = quiet_bounds(t, wave["prop"], wave["ref"])
    q_cross = lockpoint.crossings(t, wave["q"])
    transitions = int(np.sum((q_cross > start) & (q_cross < end)))
    if transitions < 10:
        raise BenchError(f"only {transitions} Q transitions in the XOR window")
    density = transitions * UI / (end - start)
    amplitude = float(np.percentile(wave["ref"], 98) - np.percentile(wave["ref"], 2)) / 2
    prop, ref = average(t, wave["prop"], start, end), average(t, wave["ref"], start, end)
    offset = lockpoint.xor_offset_ps(prop, ref, amplitude, min(density, 1.0), UI * 1e12)
    current = average(t, wave["ictrl"], start, end)

    # flop decisions against the bits sent
    edges, decided, clock_to_q = flop_decisions(wave)
    errors = lockpoint.decision_errors(edges, decided, bits, first_bit_time(data_phase), UI)

    # A and B delays of both XORs
    try:
        xor_edges = {name: xor_delay.edge_delays(t, wave[a], wave[b], wave[out])
                     for name, (a, b, out) in XORS.items()}
    except xor_delay.DelayError as error:
        raise BenchError(f"XOR delays in {folder}: {error}") from None
    return {"phase": phase, "delay": delay, "offset_ps": offset, "current": current,
            "errors": errors, "compared": int(decided.size),
            "amplitude": amplitude, "density": density, "clock_to_q": clock_to_q,
            "xor_edges": xor_edges}


def slide_run(header, cells, folder, seeded=None, ctrl=CTRL_LOCK):
    """Clock slower than the data, slipping SLIDE_SLIPS UI; the slips give the window centre.

    The data alternates, so every bit boundary the sampling instant crosses
    shows as a slip, where PRBS7 hides slips inside its runs. The period
    puts the edges of the second slip halfway between those of the first.
    """
    edges_needed = SLIDE_SLIPS * SLIDE_STEPS + 1
    period = UI * (1 + 1 / (SLIDE_STEPS + 0.5))
    bits = alternating(SETTLE_BITS + edges_needed + SLIDE_SLIPS + 6)
    stop = START + len(bits) * UI
    seeded = seeded or {}
    text = deck(header, cells, bits, 0.0, period, stop, ctrl, seeded.get("seed"))
    digest = lambda: shared_key("core slide run", header, cells, text, seeded, ctrl)  # noqa: E731
    return runcache.shared(digest, folder, lambda: _slide_run(header, cells, folder, seeded, text, bits,
                                                              edges_needed))


def _slide_run(header, cells, folder, seeded, text, bits, edges_needed):
    wave = window(ngspice(text, folder, seeded.get("rise")), START + SETTLE_BITS * UI)
    data_phase = lockpoint.mean_crossing(wave["time"], wave["data"], UI)
    edges, decided, _ = flop_decisions(wave)
    if edges.size < edges_needed:
        raise BenchError(f"the sliding clock gave {edges.size} edges, {edges_needed} are needed")
    found = lockpoint.sampling_offset(edges, decided, bits, first_bit_time(data_phase), UI)
    found["edges"] = int(edges.size)
    return found


# ---------------------------------------------------------------------------
# Lock point against the window centre
# ---------------------------------------------------------------------------
def check_inputs(header, cells, folder):
    header, cells, folder = (pathlib.Path(path).resolve() for path in (header, cells, folder))
    for path in (header, cells):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    return header, unique_cells(cells, folder), folder


def unique_cells(cells, folder):
    """Copy of the cells netlist with each repeated subcircuit kept once.

    The sign-off netlist repeats the cells that pd_core holds, and the
    electrothermal fixed point counts each npn13G2 line once, so an
    identical repeat is dropped and a differing one is an error.
    """
    text = cells.read_text()
    kept, parts, last = {}, [], 0
    for found in runcache.SUBCIRCUIT.finditer(text):
        name = found.group(1).lower()
        parts.append(text[last:found.start()])
        last = found.end()
        if name not in kept:
            kept[name] = found.group(0)
            parts.append(found.group(0))
        elif found.group(0).lower().split() != kept[name].lower().split():
            raise BenchError(f"{cells} defines subcircuit {name} twice, differently")
    if len(parts) == 2 * len(kept):
        return cells
    path = folder / "cells_unique.spice"
    path.write_text("".join(parts) + text[last:])
    return path


MISMATCH = re.compile(r"(?im)^(\.lib\s+\S+\s+\S+?)_mismatch\s*$")


def nominal_header(header, folder):
    """The corner's header without its mismatch sections, or header itself where it has none."""
    text = header.read_text()
    nominal, count = MISMATCH.subn(r"\1", text)
    if count == 0:
        return header
    path = folder / "header_nominal.spice"
    path.write_text(nominal)
    return path


def op_nodeset(header, cells, folder, ctrl, rise, seed=None):
    """Operating point of the bench deck at the rises, as a .nodeset file."""
    text = deck(header, cells, prbs7(8), 0.0, UI, UI, ctrl, seed).split("\n.control")[0]
    text = thermal.apply("\n".join([text.replace(".option klu\n", ""), spice.control("op", "print all"), ".end"]),
                         folder, rise)
    spice.run(text, folder, "seed")
    values = spice.PRINTED.findall((folder / "seed.log").read_text(errors="replace"))
    lines = [f".nodeset v({node})={value}" for node, value in values
             if "#" not in node and not node.endswith("branch")]
    if not lines:
        raise BenchError(f"the operating point in {folder} printed no node voltage")
    path = folder / "seed.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def operating_seed(header, cells, folder, ctrl=CTRL_LOCK):
    """Temperature rise of every npn13G2 and a nodeset of the bench deck, shared by all its runs.

    The deck has no self-heated operating point in some mismatch samples
    (NaN in the thermal limiter), so every npn13G2 runs with selft=0 at the
    rise of the electrothermal fixed point of the deck at the corner. The
    fixed point runs without mismatch, so every sample of a corner takes the
    same rises, and a sample's operating point starts from the one without
    mismatch, because from the bias nets alone one sample ended in NaN in
    the bias cell.
    """
    folder.mkdir(parents=True, exist_ok=True)
    nominal = nominal_header(header, folder)
    text = deck(nominal, cells, prbs7(8), 0.0, UI, UI, ctrl).split("\n.control")[0]
    digest = lambda: runcache.key("core operating seed", text, cells, [header, nominal], (ctrl,))  # noqa: E731
    seeded = runcache.shared(digest, folder, lambda: _operating_seed(header, cells, folder, ctrl, nominal, text))
    seed = pathlib.Path(seeded["seed"])
    if folder not in seed.parents:
        copy = folder / "seed_reused.spice"
        copy.write_text(seed.read_text())
        seeded = dict(seeded, seed=copy)
    return seeded


def _operating_seed(header, cells, folder, ctrl, nominal, text):
    try:
        rise = thermal.rises(text.replace(".option klu\n", "") + "\n.end\n", folder / "thermal")
        seed = op_nodeset(nominal, cells, folder / "seed", ctrl, rise)
        if nominal != header:
            seed = op_nodeset(header, cells, folder / "seed_sample", ctrl, rise, seed)
    except (thermal.ThermalError, spice.SpiceError) as error:
        raise BenchError(f"no operating point at the electrothermal fixed point: {error}") from None
    return {"seed": seed, "rise": rise, "mismatch": nominal != header}


def find_lock(header, cells, folder, ctrl=CTRL_LOCK, seeded=None):
    """Runs bracketing the phase where the mean current into ctrl is zero."""
    runs = [lock_run(header, cells, folder / "lock1", FIRST_PHASE - UI / 2, ctrl, seeded)]
    step = runs[-1]["offset_ps"] + math.copysign(BRACKET, runs[-1]["offset_ps"])
    runs.append(lock_run(header, cells, folder / "lock2", runs[-1]["delay"] - step * 1e-12, ctrl, seeded))
    while len(runs) < MAX_LOCK_RUNS:
        if len({math.copysign(1, run["current"]) for run in runs}) == 2:
            break
        a, b = runs[-2], runs[-1]
        slope = (b["current"] - a["current"]) / ((b["phase"] - a["phase"]) * 1e12 or 1e-3)
        if not slope > 0:
            raise BenchError("the mean ctrl current does not rise with the clock phase")
        step = -b["current"] / slope
        step += math.copysign(BRACKET, step)
        runs.append(lock_run(header, cells, folder / f"lock{len(runs) + 1}", b["delay"] + step * 1e-12,
                             ctrl, seeded))
    phases = [run["phase"] * 1e12 for run in runs]
    currents = [run["current"] for run in runs]
    pairs = [(abs(b - a), (y - x) * (b - a)) for a, x in zip(phases, currents) for b, y in zip(phases, currents)
             if x * y < 0 and abs(b - a) < UI * 5e11]
    if pairs and min(pairs)[1] < 0:
        raise BenchError("the mean ctrl current falls as the clock phase rises, so the loop has no stable lock")
    try:
        lock = lockpoint.zero_crossing(phases, currents, UI * 1e12, slope=+1)
    except lockpoint.MeasureError as error:
        raise BenchError(f"no lock point in {len(runs)} runs: {error}") from None
    return lock, runs


def lock_point(header, cells_netlist, workdir, ctrl=CTRL_LOCK):
    header, cells, folder = check_inputs(header, cells_netlist, workdir)
    seeded = operating_seed(header, cells, folder, ctrl)
    if WORKERS > 1:
        with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
            slide = pool.submit(slide_run, header, cells, folder / "slide", seeded, ctrl)
            lock, runs = find_lock(header, cells, folder, ctrl, seeded)
            window_found = slide.result()
    else:
        lock, runs = find_lock(header, cells, folder, ctrl, seeded)
        window_found = slide_run(header, cells, folder / "slide", seeded, ctrl)

    centre = window_found["centre"] * 1e12
    signed = (lock - centre + UI * 1e12 / 2) % (UI * 1e12) - UI * 1e12 / 2
    return {"lock_phase_ps": lock, "centre_phase_ps": centre, "offset_ps": abs(signed),
            "signed_offset_ps": signed, "centre_uncertainty_ps": window_found["uncertainty"] * 1e12,
            "slide_errors": window_found["errors"], "slide_skew_ps": window_found["skew"] * 1e12,
            "runs": runs, "rise": seeded["rise"],
            "rise_without_mismatch": seeded["mismatch"]}


def detector_sweep(header, cells, folder, ctrl=CTRL_LOCK):
    """Mean current into ctrl against clock phase, the lock phase and the slope there."""
    header, cells, folder = check_inputs(header, cells, folder)
    seeded = operating_seed(header, cells, folder / "sweep", ctrl)
    lock, runs = find_lock(header, cells, folder / "sweep", ctrl, seeded)
    first = runs[0]
    base_delay = first["delay"] + (lock * 1e-12 - first["phase"])
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [pool.submit(lock_run, header, cells, folder / "sweep" / f"point{index}",
                            base_delay + shift * 1e-12, ctrl, seeded)
                for index, shift in enumerate(SWEEP_PS)]
        runs += [job.result() for job in jobs]

    # phase relative to lock, unwrapped about it
    phase = np.array([((run["phase"] * 1e12 - lock + UI * 5e11) % (UI * 1e12)) - UI * 5e11 + lock
                      for run in runs])
    current = np.array([run["current"] for run in runs])
    order = np.argsort(phase)
    phase, current = phase[order], current[order]
    near = np.abs(phase - lock) <= SLOPE_SPAN_PS
    if near.sum() < 3:
        raise BenchError("too few sweep points near the lock phase for a slope")
    slope_a_per_ps = np.polyfit(phase[near], current[near], 1)[0]
    return {"phase_ps": [float(value) for value in phase],
            "ctrl_current_a": [float(value) for value in current],
            "lock_phase_ps": float(lock),
            "kpd_a_per_rad": float(slope_a_per_ps * UI * 1e12 / (2 * math.pi))}


def xor_delays(runs):
    """A and B delays of both detector XORs over the edges of every lock run."""
    try:
        return {name: xor_delay.summary(xor_delay.pool(run["xor_edges"][name] for run in runs))
                for name in XORS}
    except (xor_delay.DelayError, KeyError, TypeError) as error:
        raise BenchError(f"sxor delays: {error!s}") from None


def ctrl_level(environ=os.environ):
    """ctrl held during the runs, from REMCDR_CORE_CTRL where set."""
    text = environ.get("REMCDR_CORE_CTRL", "").strip()
    if not text:
        return CTRL_LOCK
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"REMCDR_CORE_CTRL is not a voltage: {text!r}") from None
    low, high = CTRL_RANGE
    if not low < value < high:
        raise BenchError(f"REMCDR_CORE_CTRL = {value:g} V lies outside {low:g} to {high:g} V")
    return value


# ---------------------------------------------------------------------------
# Bench fixture
# ---------------------------------------------------------------------------
# The drawn core's own configuration lists pd_core alone, so the cells around
# it on this bench come from their schematics in build/cells.
FIXTURE = ["bias", "clk_buf", "q_buf", "vtoi", "loop_filter", "cml_latch", "cml_shift"]
CELLS   = ROOT / "build" / "cells"


def bench_cells(netlist, folder, cells=CELLS):
    """The sign-off netlist, with the schematics of the fixture cells that it lacks."""
    text = pathlib.Path(netlist).read_text()
    defined = runcache.subcircuits(text)
    if "pd_core" not in defined:
        return netlist, []
    missing = [name for name in FIXTURE if name not in defined]
    if not missing:
        return netlist, []
    parts = [text]
    for name in missing:
        path = pathlib.Path(cells) / f"{name}.spice"
        if not path.is_file():
            raise BenchError(f"the fixture cell {name} is missing: {path} (make cells)")
        parts.append(path.read_text())
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    combined = folder / "cells_with_fixture.spice"
    combined.write_text("\n".join(parts))
    return str(combined), missing


def main():
    try:
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set")
        ctrl = ctrl_level()
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "core"
        cells, fixture = bench_cells(os.environ["SIGNOFF_NETLIST"], folder)
        if fixture:
            print(f"fixture cells from their schematics: {', '.join(fixture)}")
        result = lock_point(os.environ["SIGNOFF_HEADER"], cells, folder, ctrl)
        delays = xor_delays(result["runs"])
    except (BenchError, lockpoint.MeasureError, spice.SpiceError, OSError) as error:
        print(f"core bench failed: {error}", file=sys.stderr)
        return 1

    rise = result["rise"]
    if rise:
        hottest = max(rise, key=rise.get)
        source = "the deck without mismatch" if result["rise_without_mismatch"] else "the deck"
        print(f"hbt self-heating: off, {len(rise)} npn13G2 at the rises of the electrothermal fixed point "
              f"of {source} at this corner (hottest {hottest} at {rise[hottest]:.2f} K)")
    else:
        print("hbt self-heating: no npn13G2 in the cells")
    for number, run in enumerate(result["runs"], 1):
        print(f"lock run {number}: phase {run['phase'] * 1e12:6.2f} ps, "
              f"ctrl current {run['current'] * 1e6:+8.3f} uA, prop - ref {run['offset_ps']:+7.2f} ps, "
              f"flop errors {run['errors']}/{run['compared']}, XOR amplitude {run['amplitude'] * 1e3:.0f} mV, "
              f"density {run['density']:.2f}, clock to Q {run['clock_to_q'] * 1e12:.1f} ps")
    print(f"ctrl_v = {ctrl:.3f}")
    print(f"slide_errors = {result['slide_errors']}")
    print(f"slide_skew_ps = {result['slide_skew_ps']:.2f}")
    print(f"centre_uncertainty_ps = {result['centre_uncertainty_ps']:.2f}")
    print(f"lock_phase_ps = {result['lock_phase_ps']:.2f}")
    print(f"centre_phase_ps = {result['centre_phase_ps']:.2f}")
    print(f"phase_offset_signed_ps = {result['signed_offset_ps']:.2f}")
    print(f"phase_offset_ps = {result['offset_ps']:.2f}")
    for name, (a, b, _) in XORS.items():
        found = delays[name]
        print(f"sxor {name}: A ({a}) {found['a_rise_ps']:.3f} ps rising and {found['a_fall_ps']:.3f} ps falling "
              f"over {found['a_rise_edges']} and {found['a_fall_edges']} edges, "
              f"B ({b}) {found['b_rise_ps']:.3f} and {found['b_fall_ps']:.3f} ps "
              f"over {found['b_rise_edges']} and {found['b_fall_edges']}, {found['close']} edges skipped "
              f"where both inputs switched within {xor_delay.WINDOW * 1e12:.0f} ps")
        print(f"sxor_{name}_a_delay_ps = {found['a_ps']:.3f}")
        print(f"sxor_{name}_b_delay_ps = {found['b_ps']:.3f}")
        print(f"sxor_{name}_ab_delay_ps = {found['ab_ps']:.3f}")
    print(f"ngspice_cpu_s = {spice.cpu_total():.1f}")
    print(f"reused_cpu_s = {runcache.reused_cpu():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
