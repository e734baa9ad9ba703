#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# logic.py : logic bench, remcdr_ctrl closed around the model
# ---------------------------------------------------------------------------
import math
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent

# ---------------------------------------------------------------------------
# Bench constants
# ---------------------------------------------------------------------------
REF_NS            = 8.0
TARGET_HZ         = 16e9
LOCK_LIMIT_US     = 40.0
LOCK_WINDOW       = 256            # ref cycles of a lock window
BAND_WINDOW       = 128            # ref cycles of a band search window
TRIM_TIMEOUT      = 2500           # reset values of the time-out registers
LOCK_TIMEOUT      = 8000
PHASE_LIMIT_UI    = 0.1
PHASE_SPAN_NS     = 1000.0         # trace checked over this span after locked
HOLD_COUNT_TOL    = 2
SD_LATENCY_NS     = 100.0          # model detector window and synchroniser
BUILD_TIMEOUT_S   = 1800
RUN_TIMEOUT_S     = 1800
STEPS_PER_UI      = 16
TRACE_FIELDS      = 9
EYE_RUN_US        = 1.2
EYE_SKIP_S        = 200e-9

CAUSE_TRIM = 1
CAUSE_LOCK = 2

SOURCES   = ["model/lane_params.sv"]      # the package compiles first
TB_TOP    = "tests/logic/logic_tb.sv"
RESET_TOP = "tests/logic/reset_tb.sv"

# deser words replayed into rx_data
REPLAY_TOP         = "tests/logic/replay_tb.sv"
REPLAY_WORDS       = "tests/cases/rx_words/typical.hex"
REPLAY_SWAP        = (1, 2)          # rx_data bits exchanged in the swapped copy
PRBS_WORDS         = 127             # 64 whole PRBS7 periods
MONITOR_WORDS      = 128
BOOST_CODES        = 8
QUAL_WINDOWS       = 2
TRANSITIONS_WINDOW = MONITOR_WORDS * 64 * 64 / 127
TRANSITIONS_TOL    = 8
REPLAY_CASES       = ("replay", "replay_swapped")


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------
def case(name, params, expect, run_us, channel="long", model=(), bench=(), after_lock_us=None):
    return {"name": name, "params": params, "expect": expect, "run_us": run_us,
            "channel": channel, "model": list(model), "bench": list(bench),
            "after_lock_us": after_lock_us}


CASES = [
    case("long",          "model_typical",     "lock",    90, after_lock_us=3),
    case("short",         "model_typical",     "lock",    90, channel="short", after_lock_us=3),
    case("ctrl_low",      "model_typical",     "lock",    90, model=["+ctrl_start=low"], after_lock_us=3),
    case("ctrl_high",     "model_typical",     "lock",    90, model=["+ctrl_start=high"], after_lock_us=3),
    case("top_band",      "model_typical",     "lock",    95, model=["+ctrl_start=high"],
         bench=["+start_band=7", "+hold_us=4"], after_lock_us=3),
    case("band_above",    "model_band_above",  "lock",    90, after_lock_us=3),
    case("no_band",       "model_no_band",     "fail",    90),
    case("no_input",      "model_typical",     "silent", 100, model=["+input=off"]),
    case("input_removed", "model_typical",     "relock", 120,
         model=["+input_off_us=40", "+input_on_us=55"]),
    case("boost_eyes",    "model_boost_eyes",  "boost",   90, after_lock_us=3),
]


# ---------------------------------------------------------------------------
# Parameter folders
# ---------------------------------------------------------------------------
def read_params(folder):
    values = {}
    path = folder / "model.params"
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise BenchError(f"{path} line {number} is not 'name value'")
        values[words[0]] = float(words[1])
    return values


def read_table(path):
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise BenchError(f"{path} line {number} is not 'ctrl_v freq_hz'")
        rows.append((float(words[0]), float(words[1])))
    if len(rows) < 2 or any(b[0] <= a[0] for a, b in zip(rows, rows[1:])):
        raise BenchError(f"{path} needs two or more rows in rising ctrl")
    return rows


def frequency(rows, ctrl):
    if ctrl <= rows[0][0]:
        return rows[0][1]
    for (v0, f0), (v1, f1) in zip(rows, rows[1:]):
        if ctrl <= v1:
            return f0 + (f1 - f0) * (ctrl - v0) / (v1 - v0)
    return rows[-1][1]


def nearest_bands(folder):
    """Bands nearest 16 GHz at the hold voltage, within one count of a band
    search window of the nearest, which the count cannot tell apart."""
    hold = read_params(folder)["hold_v"]
    counts = [BAND_WINDOW * frequency(read_table(folder / f"vco_band{b}.table"), hold) / TARGET_HZ
              for b in range(8)]
    best = min(abs(count - BAND_WINDOW) for count in counts)
    return [b for b in range(8) if abs(counts[b] - BAND_WINDOW) <= best + 1.0]


def top_band_count(folder):
    params = read_params(folder)
    rows = read_table(folder / "vco_band7.table")
    return BAND_WINDOW * frequency(rows, params["ctrl_max_v"]) / TARGET_HZ


# ---------------------------------------------------------------------------
# Boost choice
# ---------------------------------------------------------------------------
def run_middle(error_free):
    """Middle of the longest run of error-free codes, rounded toward more
    boost; a tie between runs goes to the higher run. None if no code is free."""
    best, start = None, None
    for code in range(len(error_free) + 1):
        if code < len(error_free) and error_free[code]:
            if start is None:
                start = code
            continue
        if start is not None:
            length = code - start
            if best is None or length >= best[1]:
                best = (start, length)
            start = None
    if best is None:
        return None
    return (2 * best[0] + best[1]) // 2


def map_codes(value):
    return [bool((value >> code) & 1) for code in range(8)]


# ---------------------------------------------------------------------------
# CTLE eye by code
# ---------------------------------------------------------------------------
def read_dump(text, ui_s, points=STEPS_PER_UI, skip_s=EYE_SKIP_S):
    """CTLE output after skip_s from a model dump of 'time_s volts' lines,
    one a UI/points step with none missing."""
    step = ui_s / points
    samples, last = [], None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if len(words) != 2:
            raise BenchError(f"dump line {number} has {len(words)} fields, not 2")
        time, volts = float(words[0]), float(words[1])
        if not math.isfinite(volts):
            raise BenchError(f"dump line {number} is not finite")
        index = round(time / step)
        if abs(time / step - index) > 0.3 or (last is not None and index != last + 1):
            raise BenchError(f"dump line {number} is off the UI/{points} grid")
        last = index
        if time >= skip_s:
            samples.append(volts)
    if len(samples) < 100 * points:
        raise BenchError("dump holds fewer than 100 UI after the skip")
    return samples


def eye_opening(samples, points=STEPS_PER_UI):
    """Eye height (V) and width (UI) of a waveform sampled points times a UI.
    Each UI's bit is its sign at the phase where the smallest magnitude is
    largest, and every other phase is judged against those bits, so the
    codes must be free of errors for the decisions to be the sent bits."""
    values = np.asarray(samples, dtype=float)
    units = len(values) // points
    if units < 4:
        raise BenchError("fewer than four UI of samples")
    grid = values[:units * points].reshape(units, points)
    centre = int(np.argmax(np.min(np.abs(grid), axis=0)))
    index = centre + points * np.arange(1, units - 1)
    ones = values[index] > 0.0
    if ones.all() or not ones.any():
        raise BenchError("the waveform holds only one level")
    openings = []
    for offset in range(-points // 2, points // 2):
        around = values[index + offset]
        openings.append(around[ones].min() - around[~ones].max())
    # width: open share of each phase step, linear between phases
    width = 0.0
    for start, stop in zip(openings, openings[1:] + openings[:1]):
        if start > 0.0 and stop > 0.0:
            width += 1.0
        elif start > 0.0 or stop > 0.0:
            width += max(start, stop) / abs(start - stop)
    return float(max(max(openings), 0.0)), width / points


# ---------------------------------------------------------------------------
# Simulator output
# ---------------------------------------------------------------------------
EVENT = re.compile(r"^event (\w+) at_ns = ([-\d.]+)(?: lock_cycles = (\d+))?", re.M)
FIGURE = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?)\s*$", re.M)
FINALS = ("end_ns", "final_locked", "final_lol", "final_fail", "final_band", "final_boost",
          "boost_map", "status", "fail_cause", "lock_time_cycles", "lol_count")


def parse_run(text):
    """Events in time order and the figures of one logic_tb run."""
    events = [(kind, float(at), int(cycles) if cycles else None) for kind, at, cycles in EVENT.findall(text)]
    figures = {name: float(value) for name, value in FIGURE.findall(text)}
    missing = [name for name in FINALS if name not in figures]
    if missing:
        raise BenchError(f"run output lacks {', '.join(missing)}")
    return {"events": events, "figures": figures}


def parse_trace(text):
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if len(words) != TRACE_FIELDS:
            raise BenchError(f"trace line {number} has {len(words)} fields, not {TRACE_FIELDS}")
        rows.append((float(words[0]), float(words[5])))
    return rows


def phase_after(rows, start_ns, span_ns=PHASE_SPAN_NS):
    """Largest phase error magnitude over the span after start_ns, infinite if
    a line has no transitions, None if the trace does not reach the span."""
    picked = [error for time, error in rows if start_ns <= time <= start_ns + span_ns]
    if not picked or rows[-1][0] < start_ns + span_ns:
        return None
    return max(abs(error) if not math.isnan(error) else math.inf for error in picked)


def first(events, kind, after=-1.0, field=1):
    for event in events:
        if event[0] == kind and event[1] > after:
            return event[field]
    return None


# ---------------------------------------------------------------------------
# Verdict of one case
# ---------------------------------------------------------------------------
def lock_checks(result, folder, phase, misses):
    figures, events = result["figures"], result["events"]
    lock_us = figures["lock_time_cycles"] * REF_NS / 1000.0
    expected = nearest_bands(folder)
    if first(events, "locked") is None or figures["final_locked"] != 1:
        misses.append("never locked, or lost lock before the end")
    if first(events, "fail") is not None:
        misses.append("fail asserted")
    if first(events, "lol") is not None:
        misses.append("loss of lock while the input was present")
    if lock_us > LOCK_LIMIT_US:
        misses.append(f"lock time {lock_us:.1f} us over {LOCK_LIMIT_US} us")
    if figures["final_band"] not in expected:
        misses.append(f"band {figures['final_band']:.0f}, nearest 16 GHz at mid-range is {expected}")
    codes = map_codes(int(figures["boost_map"]))
    choice = run_middle(codes)
    if choice is None or figures["final_boost"] != choice:
        misses.append(f"boost {figures['final_boost']:.0f} against {choice} from map {int(figures['boost_map']):08b}")
    if phase is None or phase > PHASE_LIMIT_UI:
        misses.append(f"model phase error after lock {phase} UI, limit {PHASE_LIMIT_UI}")
    return lock_us


def judge(spec, result, folder, trace_rows):
    """List of missed checks of one case, and its lock time in us (or None)."""
    figures, events = result["figures"], result["events"]
    misses = []
    lock_at = first(events, "locked")
    phase = phase_after(trace_rows, lock_at) if lock_at is not None else None
    lock_us = None
    expect = spec["expect"]

    if expect in ("lock", "boost"):
        lock_us = lock_checks(result, folder, phase, misses)
        if expect == "boost":
            codes = map_codes(int(figures["boost_map"]))
            if codes != [False, False, True, True, True, True, True, True]:
                misses.append(f"error-free map {int(figures['boost_map']):08b}, expected codes 2 to 7")
            if figures["final_boost"] not in (4, 5):
                misses.append(f"boost {figures['final_boost']:.0f}, expected 4 or 5")
            if spec.get("widest") != 5:
                misses.append(f"widest eye on code {spec.get('widest')}, the case needs code 5")
        if "hold_count" in spec["bench_figures"]:
            measured = figures.get("hold_count")
            wanted = top_band_count(folder)
            if measured is None or abs(measured - wanted) > HOLD_COUNT_TOL:
                misses.append(f"count in the top band {measured}, model gives {wanted:.1f}")
            if figures.get("hold_band") != 7:
                misses.append(f"parked in band {figures.get('hold_band')}, not 7")

    elif expect in ("fail", "silent"):
        fail_at = first(events, "fail")
        cause = CAUSE_TRIM if expect == "fail" else CAUSE_LOCK
        if lock_at is not None:
            misses.append("locked asserted")
        if fail_at is None or figures["final_fail"] != 1:
            misses.append("fail never asserted")
        elif figures["fail_cause"] != cause:
            misses.append(f"fail cause {figures['fail_cause']:.0f}, expected {cause}")
        else:
            timeout = TRIM_TIMEOUT if expect == "fail" else LOCK_TIMEOUT
            late = (timeout + 2 * LOCK_WINDOW + 1200) * REF_NS
            if not timeout * REF_NS <= fail_at <= late:
                misses.append(f"fail at {fail_at:.0f} ns, time-out {timeout * REF_NS:.0f} ns")

    elif expect == "relock":
        off_ns = spec["input_off_us"] * 1000.0
        on_ns = spec["input_on_us"] * 1000.0
        lol_at = first(events, "lol")
        relock_at = first(events, "locked", after=on_ns)
        if lock_at is None or lock_at > off_ns:
            misses.append("no lock before the input was removed")
        else:
            lock_us = first(events, "locked", field=2) * REF_NS / 1000.0
        if lol_at is None:
            misses.append("lol never asserted")
        elif not off_ns <= lol_at <= off_ns + LOCK_WINDOW * REF_NS + SD_LATENCY_NS:
            misses.append(f"lol at {lol_at:.0f} ns, input removed at {off_ns:.0f} ns")
        if relock_at is None or figures["final_locked"] != 1:
            misses.append("no relock after the input returned")
        if first(events, "fail") is not None:
            misses.append("fail asserted")
        if relock_at is not None:
            spec["relock_us"] = first(events, "locked", after=on_ns, field=2) * REF_NS / 1000.0
            phase = phase_after(trace_rows, relock_at)
            if phase is None or phase > PHASE_LIMIT_UI:
                misses.append(f"model phase error after relock {phase} UI")
    else:
        raise BenchError(f"case {spec['name']} expects {expect!r}")
    return misses, lock_us


# ---------------------------------------------------------------------------
# Build and runs
# ---------------------------------------------------------------------------
def sources():
    model = sorted((ROOT / "model").glob("*.sv"))
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    if not model or not rtl:
        raise BenchError("model/*.sv or rtl/*.sv is missing")
    first_files = [ROOT / name for name in SOURCES]
    rest = [path for path in model if path not in first_files]
    return first_files + rest + rtl


def build(folder):
    folder.mkdir(parents=True, exist_ok=True)
    command = ["verilator", "--binary", "--timing", "-O2", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "--top-module", "logic_tb", "-Mdir", "obj", "-o", "logic_tb"] \
        + [str(path) for path in sources() + [ROOT / TB_TOP]]
    log = folder / "build.log"
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=BUILD_TIMEOUT_S)
    except FileNotFoundError:
        raise BenchError("verilator is not installed") from None
    log.write_text(done.stdout + done.stderr)
    binary = folder / "obj" / "logic_tb"
    if done.returncode != 0 or not binary.is_file():
        raise BenchError(f"verilator build failed; see {log}")
    return binary


def child_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_case(binary, spec, folder):
    params = ROOT / "tests" / "cases" / spec["params"]
    if not (params / "model.params").is_file():
        raise BenchError(f"{params}/model.params is missing")
    trace = folder / f"{spec['name']}.trace"
    arguments = [str(binary), f"+params={params}", f"+channel={spec['channel']}", "+seed=1",
                 f"+trace={trace}", f"+run_us={spec['run_us']}"] + spec["model"] + spec["bench"]
    if spec["after_lock_us"]:
        arguments.append(f"+after_lock_us={spec['after_lock_us']}")
    before = child_cpu_s()
    try:
        done = subprocess.run(arguments, cwd=folder, capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"case {spec['name']} ran past {RUN_TIMEOUT_S} s") from None
    cpu = child_cpu_s() - before
    text = done.stdout + done.stderr
    (folder / f"{spec['name']}.log").write_text(text)
    if done.returncode != 0 or re.search(r"%(Error|Fatal)", text):
        raise BenchError(f"case {spec['name']} stopped with exit {done.returncode}; see {spec['name']}.log")
    result = parse_run(text)
    if not trace.is_file():
        raise BenchError(f"case {spec['name']} wrote no trace")
    return result, parse_trace(trace.read_text()), cpu


def reset_test(folder, rtl=ROOT / "rtl"):
    folder.mkdir(parents=True, exist_ok=True)
    files = [str(path) for path in sorted(pathlib.Path(rtl).glob("*.sv"))] + [str(ROOT / RESET_TOP)]
    try:
        compiled = subprocess.run(["iverilog", "-g2012", "-o", "reset.vvp"] + files, cwd=folder,
                                  capture_output=True, text=True)
        if compiled.returncode != 0:
            raise BenchError(f"iverilog failed:\n{compiled.stderr[-2000:]}")
        done = subprocess.run(["vvp", "-n", "reset.vvp"], cwd=folder, capture_output=True, text=True,
                              timeout=RUN_TIMEOUT_S)
    except FileNotFoundError:
        raise BenchError("iverilog or vvp is not installed") from None
    (folder / "reset.log").write_text(compiled.stderr + done.stdout + done.stderr)
    found = re.search(r"^unknown_outputs = (\d+)$", done.stdout, re.M)
    if not found:
        raise BenchError("the reset test printed no unknown_outputs")
    unknown = int(found.group(1))
    if (done.returncode != 0) != (unknown != 0):
        raise BenchError(f"the reset test exited {done.returncode} with {unknown} unknown outputs")
    return unknown


# ---------------------------------------------------------------------------
# Replay of deser words
# ---------------------------------------------------------------------------
WORD_LINE   = re.compile(r"^([0-9a-fA-F]{16})\s*(?://.*)?$")
WINDOW_LINE = re.compile(r"^window (\d+) errors (\d+) transitions (\d+) replayed (\d+)$")
REPLAY_FIGURES = ("swapped", "words", "end_ns", "locked", "fail", "windows", "errors", "first_errors",
                  "first_replayed", "transitions_low", "transitions_high", "boost_map", "boost",
                  "last_errors", "last_transitions")


def read_words(path):
    """Words of a capture file, which must say that it was generated and by which run."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    text = path.read_text()
    if not text.startswith("// Generated by") or "// Run:" not in text:
        raise BenchError(f"{path} does not name the run that generated it")
    words = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("//"):
            continue
        found = WORD_LINE.match(stripped)
        if not found:
            raise BenchError(f"{path} line {number} is not a 64-bit hex word")
        words.append(int(found.group(1), 16))
    if len(words) < PRBS_WORDS:
        raise BenchError(f"{path} holds {len(words)} words, at least {PRBS_WORDS} are needed")
    return words


def parse_replay(text):
    """Figures and monitor windows of one replay_tb run."""
    figures = {name: float(value) for name, value in FIGURE.findall(text)}
    missing = [name for name in REPLAY_FIGURES if name not in figures]
    if missing:
        raise BenchError(f"replay output lacks {', '.join(missing)}")
    windows = []
    for line in text.splitlines():
        if line.startswith("window "):
            found = WINDOW_LINE.match(line.strip())
            if not found:
                raise BenchError(f"replay output line {line!r} is not a window")
            windows.append(tuple(int(value) for value in found.groups()))
    if [window[0] for window in windows] != list(range(len(windows))) or len(windows) != figures["windows"]:
        raise BenchError(f"replay output lists {len(windows)} windows out of order or against "
                         f"windows = {figures['windows']:.0f}")
    return figures, windows


def judge_replay(figures, words, swapped):
    """Misses of one replay. Clean words must lock with no error, swapped bits must show errors."""
    misses = []
    if figures["words"] != words:
        misses.append(f"testbench read {figures['words']:.0f} words, the file holds {words}")
    if bool(figures["swapped"]) != swapped:
        misses.append(f"swapped = {figures['swapped']:.0f}, expected {int(swapped)}")
    if figures["windows"] < BOOST_CODES:
        misses.append(f"{figures['windows']:.0f} monitor windows, the boost search needs {BOOST_CODES}")
    if not swapped:
        if figures["locked"] != 1 or figures["fail"] != 0:
            misses.append(f"locked {figures['locked']:.0f}, fail {figures['fail']:.0f}")
        if figures["windows"] < BOOST_CODES + QUAL_WINDOWS:
            misses.append(f"{figures['windows']:.0f} windows before lock, at least "
                          f"{BOOST_CODES + QUAL_WINDOWS} expected")
        if figures["errors"] != 0 or figures["first_errors"] != 0:
            misses.append(f"{figures['errors']:.0f} errors, {figures['first_errors']:.0f} in the first window")
        if figures["first_replayed"] > words:
            misses.append(f"first window ended after word {figures['first_replayed']:.0f} of {words}")
        if figures["boost_map"] != 2 ** BOOST_CODES - 1:
            misses.append(f"error-free map {int(figures['boost_map']):08b}, every code expected")
        for name in ("transitions_low", "transitions_high"):
            if abs(figures[name] - TRANSITIONS_WINDOW) > TRANSITIONS_TOL:
                misses.append(f"{name} {figures[name]:.0f}, PRBS7 gives {TRANSITIONS_WINDOW:.0f}")
    else:
        if figures["errors"] == 0 or figures["first_errors"] == 0:
            misses.append(f"swapped bits gave {figures['errors']:.0f} errors, "
                          f"{figures['first_errors']:.0f} in the first window")
        if figures["boost_map"] != 0:
            misses.append(f"error-free map {int(figures['boost_map']):08b} with swapped bits")
    return misses


def replay_build(folder, rtl=ROOT / "rtl"):
    folder.mkdir(parents=True, exist_ok=True)
    files = [str(path) for path in sorted(pathlib.Path(rtl).glob("*.sv"))] + [str(ROOT / REPLAY_TOP)]
    if len(files) < 2:
        raise BenchError(f"no RTL in {rtl}")
    try:
        compiled = subprocess.run(["iverilog", "-g2012", "-o", "replay.vvp"] + files, cwd=folder,
                                  capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("iverilog is not installed") from None
    (folder / "build.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not (folder / "replay.vvp").is_file():
        raise BenchError(f"iverilog failed on the replay testbench:\n{compiled.stderr[-2000:]}")
    return folder / "replay.vvp"


def replay_run(program, words_path, name, swap=None):
    arguments = ["vvp", "-n", str(program), f"+words={words_path}"]
    if swap:
        arguments += [f"+swap_low={swap[0]}", f"+swap_high={swap[1]}"]
    before = child_cpu_s()
    try:
        done = subprocess.run(arguments, cwd=program.parent, capture_output=True, text=True,
                              timeout=RUN_TIMEOUT_S)
    except FileNotFoundError:
        raise BenchError("vvp is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"replay {name} ran past {RUN_TIMEOUT_S} s") from None
    cpu = child_cpu_s() - before
    text = done.stdout + done.stderr
    (program.parent / f"{name}.log").write_text(text)
    if done.returncode != 0 or re.search(r"(?m)^(ERROR|FATAL|Error|Fatal)", text):
        raise BenchError(f"replay {name} stopped with exit {done.returncode}; see {name}.log")
    figures, _ = parse_replay(done.stdout)
    return figures, cpu


def replay_cases(folder, names, words_path=None):
    """(name, misses, figures, cpu) of the chosen replay cases."""
    words_path = words_path or ROOT / REPLAY_WORDS
    words = len(read_words(words_path))
    program = replay_build(folder)
    results = []
    for name in names:
        swapped = name == "replay_swapped"
        figures, cpu = replay_run(program, words_path, name, REPLAY_SWAP if swapped else None)
        results.append((name, judge_replay(figures, words, swapped), figures, cpu))
    return results


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
def prepare(spec):
    spec = dict(spec)
    for argument in spec["model"]:
        name, _, value = argument.lstrip("+").partition("=")
        if name in ("input_off_us", "input_on_us"):
            spec[name] = float(value)
    spec["bench_figures"] = ["hold_count"] if any(a.startswith("+hold_us") for a in spec["bench"]) else []
    return spec


def eyes(binary, params_name, folder, channel="long"):
    """Eye height (mV) and width (UI) at the CTLE output for each boost code."""
    params = ROOT / "tests" / "cases" / params_name
    ui_s = read_params(params)["ui_s"]
    folder.mkdir(parents=True, exist_ok=True)
    figures = {}
    for code in range(8):
        dump = folder / f"eye_code{code}.dump"
        arguments = [str(binary), f"+params={params}", f"+channel={channel}", "+seed=1",
                     f"+run_us={EYE_RUN_US}", f"+force_boost={code}", f"+ctle_dump={dump}"]
        done = subprocess.run(arguments, cwd=folder, capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
        if done.returncode != 0 or not dump.is_file():
            raise BenchError(f"eye run of code {code} stopped with exit {done.returncode}")
        height, width = eye_opening(read_dump(dump.read_text(), ui_s))
        figures[code] = (height * 1000.0, width)
        dump.unlink()
    return figures


def widest(figures):
    return max(figures, key=lambda code: (figures[code][1], figures[code][0]))


def main_eyes(params_name):
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_eyes"))
    try:
        figures = eyes(build(folder / "model"), params_name, folder)
    except (BenchError, OSError, ValueError) as error:
        print(f"Error: eye runs failed: {error}", file=sys.stderr)
        return 1
    for code, (height, width) in figures.items():
        print(f"eye_height_code{code}_mv = {height:.1f}")
        print(f"eye_width_code{code}_ui = {width:.4f}")
    print(f"widest_code = {widest(figures)}")
    return 0


def main(argv):
    if len(argv) == 3 and argv[1] == "--eyes":
        return main_eyes(argv[2])
    names = argv[1:]
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    chosen = [spec for spec in CASES if not names or spec["name"] in names]
    replays = [name for name in REPLAY_CASES if not names or name in names]
    if names and len(chosen) + len(replays) != len(names):
        print(f"Error: unknown case in {names}", file=sys.stderr)
        return 2
    try:
        unknown = reset_test(folder / "reset")
        binary = build(folder / "model") if chosen else None
        failures, lines = 0, []
        for spec in map(prepare, chosen):
            if spec["expect"] == "boost":
                spec["widest"] = widest(eyes(binary, spec["params"], folder / "eyes", spec["channel"]))
                lines.append(f"{spec['name']}_widest_code = {spec['widest']}")
            result, trace_rows, cpu = run_case(binary, spec, folder)
            misses, lock_us = judge(spec, result, folder=ROOT / "tests" / "cases" / spec["params"],
                                    trace_rows=trace_rows)
            failures += bool(misses)
            lines.append(f"{spec['name']}_pass = {0 if misses else 1}")
            if lock_us is not None:
                lines.append(f"{spec['name']}_lock_us = {lock_us:.2f}")
            if "relock_us" in spec:
                lines.append(f"{spec['name']}_relock_us = {spec['relock_us']:.2f}")
            lines.append(f"{spec['name']}_band = {result['figures']['final_band']:.0f}")
            lines.append(f"{spec['name']}_boost = {result['figures']['final_boost']:.0f}")
            lines.append(f"{spec['name']}_cpu_s = {cpu:.1f}")
            for miss in misses:
                print(f"case {spec['name']}: {miss}", file=sys.stderr)
        if replays:
            for name, misses, figures, cpu in replay_cases(folder / "replay", replays):
                failures += bool(misses)
                lines.append(f"{name}_pass = {0 if misses else 1}")
                for figure in ("windows", "errors", "first_errors", "boost_map", "locked"):
                    lines.append(f"{name}_{figure} = {figures[figure]:.0f}")
                if name == "replay":
                    lines.append(f"{name}_transitions_low = {figures['transitions_low']:.0f}")
                    lines.append(f"{name}_transitions_high = {figures['transitions_high']:.0f}")
                lines.append(f"{name}_cpu_s = {cpu:.1f}")
                for miss in misses:
                    print(f"case {name}: {miss}", file=sys.stderr)
    except (BenchError, OSError, ValueError) as error:
        print(f"Error: logic bench failed: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    print(f"failures = {failures}")
    print(f"cases = {len(chosen) + len(replays)}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
