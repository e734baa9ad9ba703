#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# core.py : core bench, pd_core lock point against the flop window
# ---------------------------------------------------------------------------
import concurrent.futures
import math
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import lockpoint  # noqa: E402

# ---------------------------------------------------------------------------
# Bench constants
# ---------------------------------------------------------------------------
BIT_RATE       = 16e9
UI             = 1.0 / BIT_RATE
SWING          = 0.3          # V per side, data level
SOURCE_R       = 150.0        # ohm per side, as lim_buf's output
DATA_RAMP      = 25e-12       # 0 to 100 %, so 15 ps from 20 to 80 %
CLOCK_RAMP     = 20e-12       # 0 to 100 %, so 12 ps from 20 to 80 %
CKD_LOAD       = 20e-15       # demux clock wiring and inputs, per side
START          = 4 * UI       # clock settles before the first bit
SETTLE_BITS    = 6
LOCK_BITS      = 60
SLIDE_BITS     = 92
SLIDE_STEPS    = 80           # clock period is UI (1 + 1/SLIDE_STEPS)
GROUP_EDGES    = 8
FIRST_PHASE    = 24.5e-12
BRACKET        = 1.0          # ps past the predicted lock, so a pair brackets it
MAX_LOCK_RUNS  = 4
TIME_STEP      = 2.5e-12

ERRORS = re.compile(r"^(error|.*\berror\b:|.*singular matrix|.*timestep too small|.*could not be"
                    r"|.*no such|.*unknown subckt|.*cannot open)", re.IGNORECASE | re.MULTILINE)
OUTPUTS = ["data", "clock", "ck", "q", "prop", "ref"]


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Sources
# ---------------------------------------------------------------------------
def prbs7(count, seed=0x7F):
    state, out = seed, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        out.append(bit)
    return out


def data_pwl(bits, sign, start):
    """Offset from vcc of one data side, ramps centred on the bit boundaries."""
    level = lambda bit: 0.0 if (bit == 1) == (sign > 0) else -SWING
    points = [(0.0, level(bits[0]))]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            edge = start + index * UI
            points += [(edge - DATA_RAMP / 2, level(bits[index - 1])),
                       (edge + DATA_RAMP / 2, level(bits[index]))]
    return " ".join(f"{time:.5e} {volts:.3f}" for time, volts in points)


def data_source_lines(node_p, node_n, bits, start):
    return "\n".join([
        f"vsrc_{node_p} src_{node_p} vcc pwl({data_pwl(bits, +1, start)})",
        f"vsrc_{node_n} src_{node_n} vcc pwl({data_pwl(bits, -1, start)})",
        f"rsrc_{node_p} src_{node_p} {node_p} {SOURCE_R:g}",
        f"rsrc_{node_n} src_{node_n} {node_n} {SOURCE_R:g}",
    ])


def clock_source_lines(node_p, node_n, delay, period=UI):
    """Bench clock into node_p/node_n; with no delay it rises through zero at UI/2."""
    if not (math.isfinite(delay) and math.isfinite(period) and period > 2 * CLOCK_RAMP):
        raise BenchError(f"bad clock delay {delay!r} or period {period!r}")
    start = (UI / 2 + delay - CLOCK_RAMP / 2) % period
    width = period / 2 - CLOCK_RAMP
    shape = f"{CLOCK_RAMP:.4e} {CLOCK_RAMP:.4e} {width:.5e} {period:.6e}"
    return "\n".join([
        f"vsrc_{node_p} src_{node_p} vcc pulse({-SWING} 0 {start:.5e} {shape})",
        f"vsrc_{node_n} src_{node_n} vcc pulse(0 {-SWING} {start:.5e} {shape})",
        f"rsrc_{node_p} src_{node_p} {node_p} {SOURCE_R:g}",
        f"rsrc_{node_n} src_{node_n} {node_n} {SOURCE_R:g}",
    ])


# ---------------------------------------------------------------------------
# Deck and simulator
# ---------------------------------------------------------------------------
def includes(header, cells):
    lines = [f'.include "{header}"', f'.include "{cells}"']
    if not re.search(r"^\s*\.subckt\s+pd_core\b", pathlib.Path(cells).read_text(),
                     re.IGNORECASE | re.MULTILINE):
        lines.append(f'.include "{ROOT / "netlist" / "pd_core.spice"}"')
    return "\n".join(lines)


def deck(header, cells, bits, delay, period, stop):
    # The nodeset on the bias nets is needed because a cold start of the
    # operating point gives NaN in the HBT self-heating nodes.
    return "\n".join([
        "* remcdr core bench, pd_core with q_buf, clk_buf and bias",
        includes(header, cells),
        "vvcc vcc 0 {vcc}",
        "vvdd vdd 0 {vdd}",
        "ven en 0 {vdd}",
        "xbias en nbias qbias vcc vdd 0 bias",
        data_source_lines("data_p", "data_n", bits, START),
        clock_source_lines("ckin_p", "ckin_n", delay, period),
        "xclk ckin_p ckin_n ck_p ck_n ckd_p ckd_n qbias vcc 0 clk_buf",
        f"cckd_p ckd_p 0 {CKD_LOAD:g}",
        f"cckd_n ckd_n 0 {CKD_LOAD:g}",
        "xcore data_p data_n ck_p ck_n q_p q_n prop_p prop_n ref_p ref_n nbias qbias vcc 0 pd_core",
        "xqbuf q_p q_n qd_p qd_n qbias vcc 0 q_buf",
        "* demux input: first-stage latch pair, clocks held static",
        "vdmx_low dmx_low vcc -0.3",
        "xdmx_shift vcc dmx_low dmx_ck_p dmx_ck_n qbias vcc 0 cml_shift",
        "xdmx_track qd_p qd_n dmx_ck_p dmx_ck_n dmx_a_p dmx_a_n nbias vcc 0 cml_latch",
        "xdmx_hold qd_p qd_n dmx_ck_n dmx_ck_p dmx_b_p dmx_b_n nbias vcc 0 cml_latch",
        ".nodeset v(nbias)=0.65 v(qbias)=1.15",
        f".tran {TIME_STEP:.2e} {stop:.5e}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "let data = v(data_p) - v(data_n)",
        "let clock = v(ckin_p) - v(ckin_n)",
        "let ck = v(ck_p) - v(ck_n)",
        "let q = v(q_p) - v(q_n)",
        "let prop = v(prop_p) - v(prop_n)",
        "let ref = v(ref_p) - v(ref_n)",
        "wrdata core.txt " + " ".join(OUTPUTS),
        ".endc",
        ".end",
    ])


def spiceinit_folder(folder):
    for place in [folder, *folder.parents]:
        if (place / ".spiceinit").is_file():
            return place
    return None


def ngspice(text, folder):
    folder.mkdir(parents=True, exist_ok=True)
    path, log, out = folder / "core.sp", folder / "core.log", folder / "core.txt"
    path.write_text(text)
    if out.exists():
        out.unlink()
    env = dict(os.environ)
    init = spiceinit_folder(folder)
    if init is not None:
        env["SPICE_USERINIT_DIR"] = str(init)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    text = done.stdout + done.stderr
    found = ERRORS.search(text)
    if done.returncode != 0 or found:
        cause = text[found.start():].split("\n")[0].strip() if found else f"exit {done.returncode}"
        raise BenchError(f"ngspice failed on {path} ({cause}); see {log}")
    return read_output(out)


def read_output(path):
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


def flop_decisions(wave, bits, data_phase):
    """Clock edges at clk_buf's input, their phase, and the flop's decision on each."""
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
    sample = float(np.median(delays)) + UI / 2
    edges = edges[edges + sample < t[-1]]
    decided = np.interp(edges + sample, t, wave["q"]) > 0
    first_bit = START + ((data_phase - START + UI / 2) % UI) - UI / 2
    index = np.floor((edges - first_bit) / UI).astype(int)
    phase = (edges - first_bit) % UI
    return edges, phase, index, decided, float(np.median(delays))


def errors_for(index, decided, bits, shifts=(-1, 0, 1)):
    """Fewest mismatches with the sent bits over the allowed latencies."""
    best = None
    for shift in shifts:
        source = index - shift
        ok = (source >= 0) & (source < len(bits))
        if ok.sum() == 0:
            continue
        expected = np.array(bits)[source[ok]] == 1
        count = int(np.sum(expected != decided[ok]))
        if best is None or count < best[0]:
            best = (count, int(ok.sum()), shift)
    if best is None:
        raise BenchError("no flop decision lines up with the sent bits")
    return best


def lock_run(header, cells, folder, delay):
    bits = prbs7(LOCK_BITS)
    stop = START + LOCK_BITS * UI
    wave = window(ngspice(deck(header, cells, bits, delay, UI, stop), folder), START + SETTLE_BITS * UI)
    t = wave["time"]
    data_phase = lockpoint.mean_crossing(t, wave["data"], UI)
    clock_phase = lockpoint.mean_crossing(t, wave["clock"], UI, edge=+1)
    phase = (clock_phase - data_phase) % UI
    start, end = quiet_bounds(t, wave["prop"], wave["ref"])
    q_cross = lockpoint.crossings(t, wave["q"])
    transitions = int(np.sum((q_cross > start) & (q_cross < end)))
    if transitions < 10:
        raise BenchError(f"only {transitions} Q transitions in the XOR window")
    density = transitions * UI / (end - start)
    amplitude = float(np.percentile(wave["ref"], 98) - np.percentile(wave["ref"], 2)) / 2
    prop, ref = average(t, wave["prop"], start, end), average(t, wave["ref"], start, end)
    offset = lockpoint.xor_offset_ps(prop, ref, amplitude, min(density, 1.0), UI * 1e12)
    _, _, index, decided, tcq = flop_decisions(wave, bits, data_phase)
    errors, compared, _ = errors_for(index, decided, bits)
    return {"phase": phase, "delay": delay, "offset_ps": offset, "errors": errors, "compared": compared,
            "amplitude": amplitude, "density": density, "clock_to_q": tcq}


def slide_run(header, cells, folder):
    """Clock slower than the data by one UI over SLIDE_STEPS bits; errors by phase group."""
    bits = prbs7(SLIDE_BITS)
    period = UI * (1 + 1 / SLIDE_STEPS)
    stop = START + SLIDE_BITS * UI
    wave = window(ngspice(deck(header, cells, bits, 0.0, period, stop), folder), START + SETTLE_BITS * UI)
    data_phase = lockpoint.mean_crossing(wave["time"], wave["data"], UI)
    _, phase, index, decided, _ = flop_decisions(wave, bits, data_phase)
    # Number the bits along each group by edge count, not by the phase wrap,
    # because the clock slips one bit where the flop samples, not at phase 0.
    phases, counts = [], []
    for first in range(0, phase.size - GROUP_EDGES + 1):
        part = slice(first, first + GROUP_EDGES)
        along = index[first] + np.arange(GROUP_EDGES)
        phases.append(lockpoint.circular_mean(phase[part], UI))
        counts.append(errors_for(along, decided[part], bits, shifts=(-2, -1, 0, 1, 2))[0])
    if phase.size < SLIDE_STEPS * 0.8:
        raise BenchError(f"the sliding clock covered only {phase.size} edges")
    found = lockpoint.passing_window(phases, counts, UI)
    found["groups_failing"] = int(np.sum(np.array(counts) > 0))
    return found


# ---------------------------------------------------------------------------
# Lock point against the window centre
# ---------------------------------------------------------------------------
def lock_point(header, cells_netlist, workdir):
    header, cells, folder = pathlib.Path(header), pathlib.Path(cells_netlist), pathlib.Path(workdir)
    for path in (header, cells):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    folder.mkdir(parents=True, exist_ok=True)

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        slide = pool.submit(slide_run, header, cells, folder / "slide")
        runs = [lock_run(header, cells, folder / "lock1", FIRST_PHASE - UI / 2)]
        step = runs[-1]["offset_ps"] + math.copysign(BRACKET, runs[-1]["offset_ps"])
        runs.append(lock_run(header, cells, folder / "lock2", runs[-1]["delay"] - step * 1e-12))
        while len(runs) < MAX_LOCK_RUNS:
            signs = {math.copysign(1, run["offset_ps"]) for run in runs}
            if len(signs) == 2:
                break
            a, b = runs[-2], runs[-1]
            slope = (b["offset_ps"] - a["offset_ps"]) / ((b["phase"] - a["phase"]) * 1e12 or 1e-3)
            if not slope > 0.1:
                slope = 1.0
            step = -b["offset_ps"] / slope
            step += math.copysign(BRACKET, step)
            runs.append(lock_run(header, cells, folder / f"lock{len(runs) + 1}", b["delay"] + step * 1e-12))
        window_found = slide.result()

    phases = [run["phase"] * 1e12 for run in runs]
    offsets = [run["offset_ps"] for run in runs]
    lock = lockpoint.zero_crossing(phases, offsets, UI * 1e12, slope=+1)
    centre = window_found["centre"] * 1e12
    signed = (lock - centre + UI * 1e12 / 2) % (UI * 1e12) - UI * 1e12 / 2
    return {"lock_phase_ps": lock, "centre_phase_ps": centre, "offset_ps": abs(signed),
            "signed_offset_ps": signed, "window_width_ps": window_found["width"] * 1e12,
            "groups_failing": window_found["groups_failing"], "runs": runs}


def main():
    try:
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set")
        result = lock_point(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                            pathlib.Path(os.environ["SIGNOFF_DIR"]) / "core")
    except (BenchError, lockpoint.MeasureError, OSError) as error:
        print(f"core bench failed: {error}", file=sys.stderr)
        return 1

    for number, run in enumerate(result["runs"], 1):
        print(f"lock run {number}: phase {run['phase'] * 1e12:6.2f} ps, prop - ref {run['offset_ps']:+7.2f} ps, "
              f"errors {run['errors']}/{run['compared']}, XOR amplitude {run['amplitude'] * 1e3:.0f} mV, "
              f"density {run['density']:.2f}, clock to Q {run['clock_to_q'] * 1e12:.1f} ps")
    print(f"window_width_ps = {result['window_width_ps']:.2f}")
    print(f"lock_phase_ps = {result['lock_phase_ps']:.2f}")
    print(f"centre_phase_ps = {result['centre_phase_ps']:.2f}")
    print(f"phase_offset_signed_ps = {result['signed_offset_ps']:.2f}")
    print(f"phase_offset_ps = {result['offset_ps']:.2f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
