#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# vco.py : VCO bench, band tables, margin, duty cycle and ctrl current
# ---------------------------------------------------------------------------
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

import runcache
import spice

# ---------------------------------------------------------------------------
# Bench constants
# ---------------------------------------------------------------------------
BIT_RATE       = 16e9
TARGET_HZ      = 16.0e9
BANDS          = 8
SETTLE         = 1.0e-9       # amplitude settles at the bottom of the range
RAMP           = 11e-9        # vtoi's prop and ref current across the ctrl range
MAX_STEP       = 3e-12
PROP_STEP      = 0.25         # V differential, XOR output fully switched
SOURCE_R       = 72.0         # ohm, an XOR load resistor
EDGE           = 20e-12
CK_LOAD        = 30e-15       # pd_core clock pins and wiring, per side
CKD_LOAD       = 20e-15       # demux clock input and wiring, per side
BIN_V          = 0.08         # ctrl bin of the band table
MIN_CYCLES_BIN = 2
XOR_LEVEL_DROP = 0.15         # prop and ref sit at the data level when locked
DUTY_WINDOW    = 0.02         # cycles within 2 % of 16 GHz give the duty cycle
DUTY_PARTS     = 4            # a band's duty is the worst of this many groups
REACH_SLACK    = 0.02         # V, the ramp must end this close to ctrl_max
PARALLEL       = 2
PUMP_FRACTION  = 0.5          # reachable while the pump keeps half its current

# A singular matrix during gmin stepping is recovered from, so it is not in this
# list. Every transient is checked for reaching its stop time instead.
ERRORS = re.compile(r"^[ \t]*(Error|ERROR|Fatal)\b.*|simulation\(s\) aborted|Timestep too small|"
                    r"no such vector|Unable to open|Too (few|many) parameters", re.M)
ANALYSIS = re.compile(r"^Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", re.M)


BIAS_NODESET = ".nodeset v(nbias)=0.65 v(qbias)=1.15"


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------
def _waveform(t, v, name="v"):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise ValueError(f"{name} and time must be one-dimensional and of equal length")
    if t.size < 3:
        raise ValueError(f"{name} has fewer than three points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError(f"{name} holds a non-finite value")
    if np.any(np.diff(t) <= 0.0):
        raise ValueError("time is not strictly increasing")
    return t, v


def edges(t, v):
    """Rising and falling zero crossings, linearly interpolated."""
    t, v = _waveform(t, v)
    high = v > 0.0
    index = np.nonzero(high[1:] != high[:-1])[0]
    times = t[index] - v[index] * (t[index + 1] - t[index]) / (v[index + 1] - v[index])
    rising = high[index + 1]
    return times[rising], times[~rising]


def cycle_frequencies(t, v, ctrl):
    """Frequency of every whole cycle (rising to rising) and ctrl at its centre."""
    t, v = _waveform(t, v)
    _, ctrl = _waveform(t, ctrl, "ctrl")
    rising, _ = edges(t, v)
    if rising.size < 3:
        raise ValueError("fewer than two whole cycles")
    periods = np.diff(rising)
    centres = 0.5 * (rising[1:] + rising[:-1])
    return np.interp(centres, t, ctrl), 1.0 / periods


def duty_fractions(t, v):
    """Start time and high fraction of every whole cycle, each from a rising edge to the next."""
    t, v = _waveform(t, v)
    rising, falling = edges(t, v)
    if rising.size < 2 or falling.size < 1:
        raise ValueError("no whole cycle to take a duty cycle from")
    starts, fractions = [], []
    for start, stop in zip(rising[:-1], rising[1:]):
        inside = falling[(falling > start) & (falling < stop)]
        if inside.size != 1:
            raise ValueError(f"cycle at {start:.4e} s has {inside.size} falling edges")
        starts.append(start)
        fractions.append((inside[0] - start) / (stop - start))
    return np.array(starts), np.array(fractions), np.diff(rising)


def duty_cycle(t, v, keep=None):
    """Mean high fraction of whole cycles, optionally of those whose frequency passes keep."""
    _, fractions, periods = duty_fractions(t, v)
    if keep is not None:
        fractions = np.array([f for f, period in zip(fractions, periods) if keep(1.0 / period)])
    if not fractions.size:
        raise ValueError("no cycle passed the frequency window")
    return float(np.mean(fractions))


def band_duty(t, v, ctrl, low, high, parts=DUTY_PARTS):
    """Duty cycle of the cycles run while ctrl lies in the reachable range: the
    cycles are split in parts of equal count and the part farthest from 50 % is
    returned, because the duty moves along the band."""
    t, v = _waveform(t, v)
    _, ctrl = _waveform(t, ctrl, "ctrl")
    starts, fractions, _ = duty_fractions(t, v)
    level = np.interp(starts, t, ctrl)
    chosen = fractions[(level >= low) & (level <= high)]
    if chosen.size < parts:
        raise ValueError("too few cycles inside the reachable range")
    means = [float(np.mean(part)) for part in np.array_split(chosen, parts)]
    return max(means, key=lambda duty: abs(duty - 0.5))


def duty_worst(duties):
    """(name, duty) farthest from 50 % in a mapping of name to duty."""
    if not duties:
        raise ValueError("no duty cycles")
    return max(sorted(duties.items()), key=lambda item: abs(item[1] - 0.5))


def band_table(ctrl, freq, bin_v=BIN_V, min_cycles=MIN_CYCLES_BIN, end_cycles=3):
    """(ctrl_v, freq_hz) rows, ctrl rising: the median of each ctrl bin, and
    the median of the first and last cycles as end rows, so that the table
    reaches both ends of the ramp."""
    ctrl = np.asarray(ctrl, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if ctrl.size == 0 or ctrl.shape != freq.shape:
        raise ValueError("ctrl and frequency must be non-empty and of equal length")
    if not (np.all(np.isfinite(ctrl)) and np.all(np.isfinite(freq))) or np.any(freq <= 0.0):
        raise ValueError("ctrl or frequency holds a bad value")
    order = np.argsort(ctrl, kind="stable")
    ctrl, freq = ctrl[order], freq[order]
    bins = np.floor(ctrl / bin_v).astype(int)
    rows = []
    for key in np.unique(bins):
        chosen = bins == key
        if chosen.sum() >= min_cycles:
            rows.append((float(np.median(ctrl[chosen])), float(np.median(freq[chosen]))))
    if len(rows) < 2 or ctrl.size < 2 * end_cycles:
        raise ValueError("fewer than two ctrl bins hold enough cycles")
    first = (float(np.median(ctrl[:end_cycles])), float(np.median(freq[:end_cycles])))
    last = (float(np.median(ctrl[-end_cycles:])), float(np.median(freq[-end_cycles:])))
    if first[0] < rows[0][0]:
        rows.insert(0, first)
    if last[0] > rows[-1][0]:
        rows.append(last)
    return rows


def span(table, ctrl_min=None, ctrl_max=None):
    """Lowest and highest frequency of a table within the reachable ctrl range."""
    rows = [(c, f) for c, f in table
            if (ctrl_min is None or c >= ctrl_min) and (ctrl_max is None or c <= ctrl_max)]
    if not rows:
        raise ValueError("no table row inside the reachable ctrl range")
    values = [f for _, f in rows]
    return min(values), max(values)


def kvco(table):
    """Slope of frequency against ctrl over the middle half of the band's span, in Hz/V.

    The flat part below the tuning source's threshold is left out, because
    the loop works on the slope where the band is used.
    """
    ctrl = np.array([c for c, _ in table])
    freq = np.array([f for _, f in table])
    if ctrl.size < 2 or np.ptp(ctrl) <= 0.0:
        raise ValueError("a slope needs two distinct ctrl values")
    low, high = freq.min(), freq.max()
    middle = (freq >= low + 0.25 * (high - low)) & (freq <= low + 0.75 * (high - low))
    if middle.sum() < 2 or np.ptp(ctrl[middle]) <= 0.0:
        middle = np.ones_like(freq, dtype=bool)
    return float(np.polyfit(ctrl[middle], freq[middle], 1)[0])


def band_margin_pct(spans, target=TARGET_HZ):
    """Best band's smaller distance above and below the target, in % of the target."""
    if not spans:
        raise ValueError("no band spans")
    best, best_band = -math.inf, None
    for band, (low, high) in sorted(spans.items()):
        if not (0.0 < low <= high):
            raise ValueError(f"band {band} span {low}, {high} is not ordered")
        margin = 100.0 * min(high - target, target - low) / target
        if margin > best:
            best, best_band = margin, band
    return best, best_band


def overlap_min(spans):
    """Smallest f_max(i) / f_min(i + 1) over adjacent bands."""
    bands = sorted(spans)
    if len(bands) < 2 or bands != list(range(bands[0], bands[0] + len(bands))):
        raise ValueError("overlap needs consecutive bands")
    return min(spans[b][1] / spans[b + 1][0] for b in bands[:-1])


# ---------------------------------------------------------------------------
# Simulator
# ---------------------------------------------------------------------------
def spiceinit(folder):
    for place in [folder, *folder.parents]:
        if (place / ".spiceinit").is_file():
            return place
    osdi = sorted((pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" /
                   "ngspice" / "osdi").glob("*.osdi"))
    if not osdi:
        raise BenchError("no OSDI models under $PDK_ROOT")
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return folder


def launch(deck, folder, name):
    folder.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(spiceinit(folder)))
    (folder / f"{name}.sp").write_text(deck)
    for stale in folder.glob(f"{name}*.txt"):
        stale.unlink()
    with open(folder / f"{name}.log", "w") as log:
        return subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=env)


def finish(process, folder, name):
    """Wait for a band run and return its CPU seconds.

    ngspice's 'Total analysis time' is elapsed time, which grows with the
    machine's load, so the CPU seconds are the kernel's count for the process.
    """
    _, cpu = spice.reap(process)
    log = folder / f"{name}.log"
    text = log.read_text(errors="replace")
    found = ERRORS.search(text)
    if process.returncode != 0 or found:
        cause = found.group(0).strip() if found else f"exit {process.returncode}"
        raise BenchError(f"ngspice failed on {folder / name}.sp ({cause}); see {log}")
    if not ANALYSIS.search(text):
        raise BenchError(f"{log} holds no analysis time, so ngspice did not finish its control block")
    return cpu


def read_columns(path, names, scale="time"):
    if not path.is_file():
        raise BenchError(f"{path} was not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != [scale] + names:
        raise BenchError(f"{path} does not have the columns {scale} {' '.join(names)}")
    try:
        table = np.array([[float(x) for x in row] for row in lines[1:]])
    except ValueError as error:
        raise BenchError(f"{path} holds a garbled row ({error})") from None
    if table.ndim != 2 or table.shape[0] < 10 or table.shape[1] != len(names) + 1:
        raise BenchError(f"{path} is short or ragged")
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path} holds a non-finite value")
    keep = np.concatenate([[True], np.diff(table[:, 0]) > 0])
    return {name: table[keep, index] for index, name in enumerate([scale] + names)}


def read_values(text, names, path):
    values = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)
        if not found:
            raise BenchError(f"{path} gives no value for {name}")
        values[name] = float(found[-1])
    return values


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
def common(header, cells, vcc, vdd, pd_en, acq_up, acq_dn, loop_filter=True):
    level = vcc - XOR_LEVEL_DROP
    return "\n".join([
        f'.include "{header}"',
        f'.include "{cells}"',
        f"vvcc vcc 0 {vcc}",
        f"vvdd vdd 0 {vdd}",
        f"ven en 0 {vdd}",
        f"vpden pd_en 0 {vdd if pd_en else 0}",
        f"vacqup acq_up 0 {vdd if acq_up else 0}",
        f"vacqdn acq_dn 0 {vdd if acq_dn else 0}",
        "* prop and ref balanced, as averaged in lock",
        f"vpp prop_p 0 {level}",
        f"vpn prop_n 0 {level}",
        f"vrp ref_p 0 {level}",
        f"vrn ref_n 0 {level}",
        "xbias en nbias qbias vcc vdd 0 bias",
        "xvtoi prop_p prop_n ref_p ref_n pd_en acq_up acq_dn ctrl qbias vcc vdd 0 vtoi",
        "xfilter ctrl 0 loop_filter" if loop_filter else "",
        BIAS_NODESET,
    ])


def band_lines(band, vdd):
    return "\n".join(f"vband{bit} band{bit} 0 {vdd if band >> bit & 1 else 0}" for bit in range(3))


def range_deck(header, cells, vcc, vdd, up, down, vco=True, ctrl_start=None):
    """Pump current against ctrl, or the hold level with both pump inputs high."""
    hold = up and down
    # The filter carries no DC current, so the DC decks of the tables leave it
    # off, and a change to it leaves the tables as they are.
    lines = ["* remcdr vco bench, reachable ctrl",
             common(header, cells, vcc, vdd, False, up, down, loop_filter=False)]
    if vco:
        lines += [band_lines(0, vdd),
                  f"vvccv vccv 0 {vcc}",
                  "xvco ctrl band0 band1 band2 out_p out_n nbias qbias vccv vdd 0 vco_core"]
    if ctrl_start is not None:
        lines.append(f".nodeset v(ctrl)={ctrl_start:.4f}")
    if not hold:
        lines.append("vmeter ctrl 0 1.2")
    lines += [".control", "set num_threads=1"]
    if hold:
        lines += ["op", "let level = v(ctrl)", "print level"]
    else:
        lines += [f"dc vmeter 0 {vcc:.4f} 0.02",
                  "let pump = abs(i(vmeter))",
                  "set wr_singlescale",
                  "set wr_vecnames",
                  "wrdata pump.txt pump"]
    lines += ["rusage all", ".endc", ".end"]
    return "\n".join(lines)


def reachable(ctrl, pump, direction, fraction=PUMP_FRACTION):
    """Furthest ctrl, in the pump's direction, where it still gives the fraction of its mid-range current."""
    ctrl = np.asarray(ctrl, dtype=float)
    pump = np.asarray(pump, dtype=float)
    if ctrl.size < 3 or ctrl.shape != pump.shape or np.any(np.diff(ctrl) <= 0):
        raise ValueError("pump sweep must be rising in ctrl with equal lengths")
    middle = float(np.interp(0.5 * (ctrl[0] + ctrl[-1]), ctrl, pump))
    if middle <= 0.0:
        raise ValueError("the pump gives no current at mid-range")
    good = pump >= fraction * middle
    centre = int(np.argmin(abs(ctrl - 0.5 * (ctrl[0] + ctrl[-1]))))
    index = centre
    step = 1 if direction > 0 else -1
    while 0 <= index + step < ctrl.size and good[index + step]:
        index += step
    return float(ctrl[index])


def leak_deck(header, cells, vcc, vdd, pd_en, low, high):
    """DC current into ctrl from vtoi, loop_filter and the VCO gates, ctrl held by the meter.

    With pd_en low the worst over the reachable range is taken, and with pd_en
    high the current at the lock voltage (low equal to high).
    """
    sweep = (f"dc vhold {low:.4f} {high:.4f} 0.05" if high > low
             else f"dc vhold {low:.4f} {low + 0.001:.4f} 0.001")
    return "\n".join([
        "* remcdr vco bench, ctrl current",
        common(header, cells, vcc, vdd, pd_en, False, False),
        band_lines(0, vdd),
        f"vvccv vccv 0 {vcc}",
        "xvco ctrl_m band0 band1 band2 out_p out_n nbias qbias vccv vdd 0 vco_core",
        "vmeter ctrl ctrl_m 0",
        "vhold ctrl 0 1.2",
        ".control",
        "set num_threads=1",
        sweep,
        "let leak = abs(i(vhold))",
        "let leak_max = vecmax(leak)",
        "let gate = abs(i(vmeter))",
        "let gate_max = vecmax(gate)",
        "print leak_max gate_max",
        "rusage all",
        ".endc",
        ".end",
    ])


def ramp_deck(header, cells, vcc, vdd, band, low, name, seed=None, thermal=(), kick=True):
    """Band run with vtoi pumping ctrl up from low, its prop and ref inputs fully switched."""
    level = vcc - XOR_LEVEL_DROP
    down, up = level - PROP_STEP / 2, level + PROP_STEP / 2
    flip, stop = SETTLE, SETTLE + RAMP
    return "\n".join([
        "* remcdr vco bench, ctrl ramped by vtoi",
        f'.include "{header}"',
        f'.include "{cells}"',
        f"vvcc vcc 0 {vcc}",
        f"vvdd vdd 0 {vdd}",
        f"ven en 0 {vdd}",
        f"vpden pd_en 0 {vdd}",
        "vacqup acq_up 0 0",
        "vacqdn acq_dn 0 0",
        "* prop and ref stay balanced while the ring settles, then both steer to the",
        "* source, so that vtoi pumps twice its prop current up the range",
        f"vpp prop_src_p 0 pwl(0 {level:.4f} {flip:.4e} {level:.4f} {flip + EDGE:.4e} {up:.4f})",
        f"vpn prop_src_n 0 pwl(0 {level:.4f} {flip:.4e} {level:.4f} {flip + EDGE:.4e} {down:.4f})",
        f"vrp ref_src_p 0 pwl(0 {level:.4f} {flip:.4e} {level:.4f} {flip + EDGE:.4e} {down:.4f})",
        f"vrn ref_src_n 0 pwl(0 {level:.4f} {flip:.4e} {level:.4f} {flip + EDGE:.4e} {up:.4f})",
        f"rpp prop_src_p prop_p {SOURCE_R}",
        f"rpn prop_src_n prop_n {SOURCE_R}",
        f"rrp ref_src_p ref_p {SOURCE_R}",
        f"rrn ref_src_n ref_n {SOURCE_R}",
        "xbias en nbias qbias vcc vdd 0 bias",
        "xvtoi prop_p prop_n ref_p ref_n pd_en acq_up acq_dn ctrl qbias vcc vdd 0 vtoi",
        "* loop_filter is left off for the table run, because vtoi would need about",
        "* 6 us to slew its 30 pF across the range. ctrl carries vtoi's output and the",
        "* tuning gates alone, which vtoi crosses in about 10 ns.",
        band_lines(band, vdd),
        f"vvccv vccv 0 {vcc}",
        "xvco ctrl band0 band1 band2 out_p out_n nbias qbias vccv vdd 0 vco_core",
        "xclk out_p out_n ck_p ck_n ckd_p ckd_n qbias vcc 0 clk_buf",
        f"cckp ck_p 0 {CK_LOAD:g}",
        f"cckn ck_n 0 {CK_LOAD:g}",
        f"cckdp ckd_p 0 {CKD_LOAD:g}",
        f"cckdn ckd_n 0 {CKD_LOAD:g}",
        f'.include "{seed}"' if seed else BIAS_NODESET,
        f".ic v(ctrl)={low:.4f}",
        *(["* The ring starts from its balanced operating point and would wait about",
           "* 2 ns for numerical noise, so stage A is given a 20 mV imbalance.",
           ".ic v(xvco.a_p)={vcc-0.14} v(xvco.a_n)={vcc-0.16}"] if kick else []),
        *(["* HBT temperatures of the balanced ring"] if thermal else []),
        *([f".ic v({node})={value}" for node, value in thermal]),
        f".tran 1p {stop:.4e} 0 {MAX_STEP:.1e}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "let out = v(out_p) - v(out_n)",
        "let ck = v(ck_p) - v(ck_n)",
        "let ckd = v(ckd_p) - v(ckd_n)",
        "let ivco = -i(vvccv)",
        f"wrdata {name}.txt v(ctrl) out ck ckd ivco",
        "rusage all",
        ".endc",
        ".end",
    ])


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def seeded(deck, cells, folder):
    """The deck started from its own operating point without self-heating, and the CPU seconds.

    With vtoi's larger mirrors the self-heated operating point of these DC
    decks fails at some crossed corners from the bias nodeset alone.
    """
    if BIAS_NODESET not in deck:
        raise BenchError("the DC deck has no bias nodeset to replace")
    before = spice.thread_cpu()
    try:
        seed = spice.seed_nodeset(deck[:deck.index(".control")], pathlib.Path(cells), folder)
    except spice.SpiceError as error:
        raise BenchError(f"DC deck seed: {error}") from None
    return deck.replace(BIAS_NODESET, f'.include "{seed.resolve()}"'), spice.thread_cpu() - before


def ctrl_range(header, cells, folder, vcc, vdd):
    cpu, levels = 0.0, {}
    for key, up, down in (("ctrl_max_v", True, False), ("ctrl_min_v", False, True),
                          ("ctrl_hold_v", True, True)):
        place = folder / key

        # The hold level starts from vtoi's own, without vco_core, because
        # the whole deck's operating point can fail from a cold start.
        start = None
        if up and down:
            seed_place = folder / "ctrl_hold_seed"
            deck, seed_cpu = seeded(range_deck(header, cells, vcc, vdd, up, down, vco=False), cells,
                                    seed_place / "start")
            process = launch(deck, seed_place, "seed")
            cpu += seed_cpu + finish(process, seed_place, "seed")
            text = (seed_place / "seed.log").read_text()
            start = read_values(text, ["level"], seed_place / "seed.log")["level"]
        deck, seed_cpu = seeded(range_deck(header, cells, vcc, vdd, up, down, ctrl_start=start), cells,
                                place / "start")
        process = launch(deck, place, key)
        cpu += seed_cpu + finish(process, place, key)
        if up and down:
            text = (place / f"{key}.log").read_text()
            levels[key] = read_values(text, ["level"], place / f"{key}.log")["level"]
        else:
            sweep = read_columns(place / "pump.txt", ["pump"], "v-sweep")
            levels[key] = reachable(sweep["v-sweep"], sweep["pump"], +1 if up else -1)
    if not levels["ctrl_min_v"] < levels["ctrl_hold_v"] < levels["ctrl_max_v"]:
        raise BenchError(f"ctrl levels out of order: {levels}")
    return levels, cpu


def ctrl_currents(header, cells, folder, vcc, vdd, low, high, lock):
    cpu, currents = 0.0, {}
    for key, pd_en, start, stop in (("ctrl_leak_na", False, low, high),
                                    ("ctrl_current_locked_na", True, lock, lock)):
        place = folder / key
        deck, seed_cpu = seeded(leak_deck(header, cells, vcc, vdd, pd_en, start, stop), cells, place / "start")
        process = launch(deck, place, key)
        cpu += seed_cpu + finish(process, place, key)
        text = (place / f"{key}.log").read_text()
        values = read_values(text, ["leak_max", "gate_max"], place / f"{key}.log")
        currents[key] = values["leak_max"] * 1e9
        currents["vco_gate_na"] = max(currents.get("vco_gate_na", 0.0), values["gate_max"] * 1e9)
    return currents, cpu


def lock_voltage(table, target=TARGET_HZ):
    """ctrl at which a band table crosses the target, frequency rising with ctrl."""
    ctrl = np.array([c for c, _ in table])
    freq = np.array([f for _, f in table])
    if not freq.min() <= target <= freq.max():
        raise ValueError("the band does not reach the target")
    above = int(np.argmax(freq >= target))
    if above == 0:
        return float(ctrl[0])
    c0, c1, f0, f1 = ctrl[above - 1], ctrl[above], freq[above - 1], freq[above]
    return float(c0 + (target - f0) * (c1 - c0) / (f1 - f0))


def ramp_seed(header, cells, vcc, vdd, band, low, folder):
    """Operating point of a band run without self-heating, as its nodeset, and the CPU seconds.

    With vtoi enabled the self-heated operating point failed at typical, and it
    converges from this seed.
    """
    deck = ramp_deck(header, cells, vcc, vdd, band, low, "seed")
    before = spice.thread_cpu()
    try:
        seed = spice.seed_nodeset(deck[:deck.index(".control")], pathlib.Path(cells), folder)
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None
    return seed.resolve(), spice.thread_cpu() - before


def thermal_state(header, cells, vcc, vdd, low, folder):
    """Temperature node of every HBT at the balanced operating point, and the CPU seconds.

    The band runs start their thermal nodes here, because those hold their
    start values over a run, and the operating point of the kicked ring has
    each latch switched to one side. Started that way, the clock duty of a
    typical band 1 run on the schematic read 51.3 %, and 50.0 % from the
    balanced point.
    """
    seed, cpu = ramp_seed(header, cells, vcc, vdd, 0, low, folder / "seed")
    deck = ramp_deck(header, cells, vcc, vdd, 0, low, "thermal", seed, kick=False)
    before = spice.thread_cpu()
    try:
        spice.run(deck[:deck.index(".control")] + spice.control("op", "print all") + "\n.end\n",
                  folder, "thermal")
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None
    cpu += spice.thread_cpu() - before
    text = (folder / "thermal.log").read_text(errors="replace")
    nodes = [(node, value) for node, value in spice.PRINTED.findall(text) if re.search(r"\.xq\w+\.t$", node)]
    if not nodes:
        raise BenchError(f"{folder / 'thermal.log'} prints no HBT temperature node")
    return nodes, cpu


def ramp_reach(ctrl, high, band, slack=REACH_SLACK):
    """Highest ctrl of a band run, which must come within slack of ctrl_max."""
    reached = float(np.max(ctrl))
    if not reached >= high - slack:
        raise BenchError(f"vtoi took ctrl only to {reached:.3f} V in band {band}, short of {high:.3f} V")
    return reached


def ramp_runs(header, cells, folder, vcc, vdd, low, high):
    names = ["v(ctrl)", "out", "ck", "ckd", "ivco"]
    thermal, cpu = thermal_state(header, cells, vcc, vdd, low, folder / "thermal")
    waves, queue, running = {}, list(range(BANDS)), []
    while queue or running:
        while queue and len(running) < PARALLEL:
            band = queue.pop(0)
            name = f"band{band}"
            seed, seed_cpu = ramp_seed(header, cells, vcc, vdd, band, low, folder / f"seed{band}")
            cpu += seed_cpu
            deck = ramp_deck(header, cells, vcc, vdd, band, low, name, seed, thermal)
            running.append((band, name, launch(deck, folder, name)))
        band, name, process = running.pop(0)
        cpu += finish(process, folder, name)
        waves[band] = read_columns(folder / f"{name}.txt", names)
        if waves[band]["time"][-1] < 0.999 * (SETTLE + RAMP):
            raise BenchError(f"{folder / name}.txt stops at {waves[band]['time'][-1]:.3e} s")
        ramp_reach(waves[band]["v(ctrl)"], high, band)
    return waves, cpu


def band_tables(header, cells, folder, vcc, vdd):
    """Band tables, or those that another bench of the sign-off run made from the same cells."""
    decks = "\n".join([range_deck(header, cells, vcc, vdd, True, True),
                        ramp_deck(header, cells, vcc, vdd, 0, 0.0, "band0")])
    digest = lambda: runcache.key("vco band tables", decks, cells, [header], (vcc, vdd))  # noqa: E731
    return runcache.shared(digest, folder, lambda: _band_tables(header, cells, folder, vcc, vdd),
                           own_cpu=lambda result: result["cpu_s"])


def _band_tables(header, cells, folder, vcc, vdd):
    """Frequency against ctrl for every band, with the duty cycle and the reachable ctrl range."""
    folder = pathlib.Path(folder)
    levels, cpu = ctrl_range(header, cells, folder, vcc, vdd)
    waves, ramp_cpu = ramp_runs(header, cells, folder, vcc, vdd, levels["ctrl_min_v"], levels["ctrl_max_v"])
    bands, duties = {}, {}
    for band, wave in sorted(waves.items()):
        keep = wave["time"] >= SETTLE
        t = wave["time"][keep]
        ctrl, freq = cycle_frequencies(t, wave["out"][keep], wave["v(ctrl)"][keep])
        bands[band] = band_table(ctrl, freq)
        for output in ("ck", "ckd"):
            duties[f"band{band}_{output}"] = band_duty(t, wave[output][keep], wave["v(ctrl)"][keep],
                                                       levels["ctrl_min_v"], levels["ctrl_max_v"])
    spans = {b: span(rows, levels["ctrl_min_v"], levels["ctrl_max_v"]) for b, rows in bands.items()}
    margin, best = band_margin_pct(spans)

    # duty cycle and supply current where the best band runs at 16 GHz
    wave = waves[best]
    keep = wave["time"] >= SETTLE
    t = wave["time"][keep]
    near = lambda f: abs(f / TARGET_HZ - 1.0) <= DUTY_WINDOW  # noqa: E731
    duty_ck = duty_cycle(t, wave["ck"][keep], near)
    duty_ckd = duty_cycle(t, wave["ckd"][keep], near)
    rising, _ = edges(t, wave["out"][keep])
    chosen = [(a, b) for a, b in zip(rising[:-1], rising[1:]) if near(1.0 / (b - a))]
    if not chosen:
        raise BenchError(f"band {best} has no cycle within {DUTY_WINDOW:.0%} of 16 GHz")
    start, stop = chosen[0][0], chosen[-1][1]
    grid = np.linspace(start, stop, 2001)
    current = float(np.mean(np.interp(grid, t, wave["ivco"][keep])))
    lock = lock_voltage(bands[best])
    return dict(bands=bands, spans=spans, margin_pct=margin, best_band=best, ctrl_lock_v=lock,
                duty_cycle=duty_ck, duty_cycle_ckd=duty_ckd, band_duty=duties, vco_current_a=current,
                ctrl_min_v=levels["ctrl_min_v"], ctrl_max_v=levels["ctrl_max_v"],
                ctrl_hold_v=levels["ctrl_hold_v"], cpu_s=cpu + ramp_cpu)


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
def setting(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def write_tables(folder, bands):
    for band, rows in bands.items():
        text = "".join(f"{c:.4f} {f:.6e}\n" for c, f in rows)
        (folder / f"vco_band{band}.table").write_text(text)


def main():
    header = pathlib.Path(setting("SIGNOFF_HEADER"))
    cells = pathlib.Path(setting("SIGNOFF_NETLIST"))
    folder = pathlib.Path(setting("SIGNOFF_DIR")) / "vco"
    vcc, vdd = float(setting("SIGNOFF_VCC")), float(setting("SIGNOFF_VDD"))
    for path in (header, cells):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    folder.mkdir(parents=True, exist_ok=True)

    result = band_tables(header, cells, folder, vcc, vdd)
    currents, leak_cpu = ctrl_currents(header, cells, folder, vcc, vdd, result["ctrl_min_v"],
                                       result["ctrl_max_v"], result["ctrl_lock_v"])
    write_tables(folder, result["bands"])

    for band in range(BANDS):
        low, high = result["spans"][band]
        print(f"band{band}_f_min_ghz = {low / 1e9:.3f}")
        print(f"band{band}_f_max_ghz = {high / 1e9:.3f}")
        print(f"band{band}_kvco_ghz_per_v = {kvco(result['bands'][band]) / 1e9:.3f}")
    print(f"best_band = {result['best_band']}")
    print(f"band_margin_pct = {result['margin_pct']:.2f}")
    print(f"band_overlap_min = {overlap_min(result['spans']):.4f}")
    print(f"top_band_f_max_ghz = {result['spans'][BANDS - 1][1] / 1e9:.3f}")
    print(f"clk_duty_pct = {100 * result['duty_cycle']:.2f}")
    print(f"clk_duty_ckd_pct = {100 * result['duty_cycle_ckd']:.2f}")
    for name, duty in sorted(result["band_duty"].items()):
        print(f"{name}_duty_pct = {100 * duty:.2f}")
    worst_name, worst = duty_worst(result["band_duty"])
    print(f"clk_duty_worst_pct = {100 * worst:.2f}")
    print(f"clk_duty_worst_band = {worst_name[4:worst_name.index('_')]}")
    print(f"ctrl_min_v = {result['ctrl_min_v']:.3f}")
    print(f"ctrl_max_v = {result['ctrl_max_v']:.3f}")
    print(f"ctrl_hold_v = {result['ctrl_hold_v']:.3f}")
    print(f"ctrl_lock_v = {result['ctrl_lock_v']:.3f}")
    print(f"ctrl_leak_na = {currents['ctrl_leak_na']:.3f}")
    print(f"ctrl_current_locked_na = {currents['ctrl_current_locked_na']:.3f}")
    print(f"vco_gate_na = {currents['vco_gate_na']:.4f}")
    print(f"vco_current_ma = {result['vco_current_a'] * 1e3:.3f}")
    print(f"energy_pj_per_bit = {result['vco_current_a'] * vcc / BIT_RATE * 1e12:.3f}")
    print(f"vco_cpu_s = {result['cpu_s'] + leak_cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
