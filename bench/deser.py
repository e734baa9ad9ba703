#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# deser.py : deser bench, TSPC deserialiser and count divider
# ---------------------------------------------------------------------------
import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import measure  # noqa: E402
import spice    # noqa: E402
from lane import BenchError, setting  # noqa: E402

# ---------------------------------------------------------------------------
# Bench constants
# ---------------------------------------------------------------------------
BIT_RATE        = 16e9
BRANCHES        = 8
WORD_BITS       = 64
BRANCH_PERIOD   = 500e-12      # 2 Gb/s on each branch, ck2g at 2 GHz
COUNT_PERIOD    = 8 / 25.6e9   # top band's top frequency at fast_cold over 8
COUNT_RATIO     = 16           # div_clk is ck2g / 16
START           = 0.5e-9       # bias and supplies settle before the first edge
DATA_DELAY      = 30e-12       # demux outputs change this long after clk2 falls
DEMUX_WIRE_C    = 8e-15        # per side, as the demux output wires
DATA_LOAD_C     = 10e-15       # logic flop D input and wire, per rx_data
RX_CLK_LOAD_C   = 10e-15       # root buffer of the rx clock tree
DIV_CLK_LOAD_C  = 3e-15        # count flop clock input
FILL_PERIODS    = 10           # nine ranks filled
LEAD_IN_WORDS   = 1
COMPARED_WORDS  = 2
COUNT_SETTLE    = 4            # count clock cycles after the switch from 2 GHz
COUNT_INTERVALS = 1
COUNT_MARGIN    = 4            # ripple delay of div_clk, in count clock cycles
COUNT_LEAD      = 10           # 2 GHz cycles of the count deck before the switch
MAX_STEP        = 50e-12
CPU_BUDGET_S    = 240.0

# reltol 2e-3 and trtol 15 take a third fewer time points than the defaults
# and give the same rx_data at typical, with the rx_data changes about 4 ps
# later after rx_clk falls.
SOLVER_OPTIONS  = ".option reltol=2e-3 trtol=15 klu"


# ---------------------------------------------------------------------------
# Environment
# ---------------------------------------------------------------------------
def corner_inputs():
    levels = pathlib.Path(os.environ.get("REMCDR_LEVELS", ROOT / "netlist"))
    paths = {"header": pathlib.Path(setting("SIGNOFF_HEADER")),
             "cells": pathlib.Path(setting("SIGNOFF_NETLIST")),
             "deser": levels / "deser_1to8.spice"}
    missing = [str(path) for path in paths.values() if not path.is_file()]
    if missing:
        raise BenchError(f"{', '.join(missing)} missing")
    folder = pathlib.Path(setting("SIGNOFF_DIR"))
    folder.mkdir(parents=True, exist_ok=True)
    return dict(paths, folder=folder, corner=os.environ.get("SIGNOFF_CORNER", "unnamed"),
                vcc=float(setting("SIGNOFF_VCC")), vdd=float(setting("SIGNOFF_VDD")))


# ---------------------------------------------------------------------------
# CML sources, as the demux latches drive them
# ---------------------------------------------------------------------------
def cml_pwl(times, levels, sign, ramp):
    """Offset from vcc of one side: levels[0] from zero, levels[k] from times[k - 1]."""
    if len(times) != len(levels) - 1:
        raise ValueError(f"{len(levels)} levels need {len(levels) - 1} change times, not {len(times)}")

    def volts(bit):
        return 0.0 if (bit == 1) == (sign > 0) else -spice.CML_SWING
    points = [(0.0, volts(levels[0]))]
    for time, previous, level in zip(times, levels[:-1], levels[1:]):
        if level != previous:
            points += [(time - ramp / 2, volts(previous)), (time + ramp / 2, volts(level))]
    return " ".join(f"{time:.5e} {value:.3f}" for time, value in points)


def cml_source_lines(node, times, levels, ramp):
    lines = []
    for side, sign in (("p", +1), ("n", -1)):
        lines += [f"vsrc_{node}_{side} src_{node}_{side} vcc pwl({cml_pwl(times, levels, sign, ramp)})",
                  f"rsrc_{node}_{side} src_{node}_{side} {node}_{side} {spice.CML_SOURCE_R:g}",
                  f"xw_{node}_{side} {node}_{side} 0 cparasitic C={DEMUX_WIRE_C:g}"]
    return lines


def clock_edges(start, segments):
    """Edge times of clk2, rising first, for (period, cycles) segments from start.

    Each cycle rises half a period after it begins and falls at its end.
    """
    times, begin = [], start
    for period, cycles in segments:
        for cycle in range(cycles):
            times += [begin + (cycle + 0.5) * period, begin + (cycle + 1) * period]
        begin += cycles * period
    return times


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
DATA = [f"rx_data{index}" for index in range(WORD_BITS)]


def front_lines(inputs, title, branch_levels, period, edges):
    """Supplies, bias, demux-like sources and the nine converters."""
    lines = [
        f"* remcdr deser bench, {title}",
        f'.include "{inputs["header"]}"',
        f'.include "{inputs["cells"]}"',
        "vvcc vcc 0 {vcc}",
        "vvdd vdd 0 {vdd}",
        "ven en 0 {vdd}",
        "xbias en nbias qbias vcc vdd 0 bias",
    ]
    for branch, levels in enumerate(branch_levels):
        times = [START + slot * period + DATA_DELAY for slot in range(1, len(levels))]
        lines += cml_source_lines(f"c{branch}", times, levels, spice.DATA_RAMP)
        lines.append(f"xconv{branch} c{branch}_p c{branch}_n d{branch} qbias vcc vdd 0 cml2cmos")
    lines += cml_source_lines("c2g", edges, [index % 2 for index in range(len(edges) + 1)], spice.CLOCK_RAMP)
    lines.append("xconvck c2g_p c2g_n ck2g qbias vcc vdd 0 cml2cmos")
    return lines


def seed_deck(inputs, title, branch_levels, period, edges):
    """Operating point of the bias and converters alone, printed for a .nodeset."""
    return "\n".join(front_lines(inputs, f"{title}, operating point seed", branch_levels, period, edges)
                     + [spice.control("op", "print all"), ".end"])


def deck(inputs, title, branch_levels, period, edges, stop, name, nodeset=None):
    """Bias, nine converters and deser_1to8, each output loaded by the logic."""
    lines = front_lines(inputs, title, branch_levels, period, edges)
    lines.insert(3, f'.include "{inputs["deser"]}"')
    if nodeset is not None:
        lines.insert(4, f'.include "{nodeset}"')

    # The TSPC nodes float under a static clock and stall the operating
    # point, so the deserialiser supply ramps up in the first 100 ps.
    lines.append("vvdds vdd_deser 0 pwl(0 0 100p {vdd})")

    # deserialiser and its loads
    lines.append("xdeser " + " ".join(f"d{branch}" for branch in range(BRANCHES))
                 + " ck2g " + " ".join(DATA) + " rx_clk div_clk vdd_deser 0 deser_1to8")
    lines += [f"xload{index} {net} 0 cparasitic C={DATA_LOAD_C:g}" for index, net in enumerate(DATA)]
    lines += [f"xload_rx_clk rx_clk 0 cparasitic C={RX_CLK_LOAD_C:g}",
              f"xload_div_clk div_clk 0 cparasitic C={DIV_CLK_LOAD_C:g}"]

    probes = ["v(ck2g)", "v(rx_clk)", "v(div_clk)"] + [f"v({net})" for net in DATA]
    lines += [
        SOLVER_OPTIONS,
        f".tran 1p {stop:.5e} 0 {MAX_STEP:.3e}",
        spice.control(
            "set wr_singlescale",
            "set wr_vecnames",
            "run",
            "let ideser = -i(vvdds)",
            f"wrdata {name}.txt ideser " + " ".join(probes)),
        ".end",
    ]
    return "\n".join(lines)


DATA_FLOP = re.compile(r"^x(?:s\d+_\d+|r\d+)\s")
DATA_FLOPS = 136


def count_subckt(text):
    """deser_1to8 without its 136 data flops, as deser_count with only its clock ports."""
    body, in_header, removed = [], False, 0
    for line in text.splitlines():
        if line.startswith(".subckt deser_1to8"):
            body.append(".subckt deser_count ck2g rx_clk div_clk vdd vss")
            in_header = True
            continue
        if in_header and line.startswith("+"):
            continue
        in_header = False
        if DATA_FLOP.match(line):
            removed += 1
            continue
        body.append(".ends deser_count" if line.startswith(".ends") else line)
    text = "\n".join(body) + "\n"
    if removed != DATA_FLOPS:
        raise BenchError(f"deser_1to8 gave {removed} data flops, not {DATA_FLOPS}")
    left = re.findall(r"(?m)^[^*].*\b(d[0-7]|rx_data\d+)\b", text)
    if left:
        raise BenchError(f"deser_count still uses {', '.join(sorted(set(left)))}")
    return text


def count_deck(inputs, title, edges, stop, name, subckt, nodeset=None):
    """The count path alone: bias, the nine converters with the data held, and deser_count."""
    lines = front_lines(inputs, title, [[0]] * BRANCHES, BRANCH_PERIOD, edges)
    lines.insert(3, f'.include "{subckt}"')
    if nodeset is not None:
        lines.insert(4, f'.include "{nodeset}"')
    lines += [
        "vvdds vdd_deser 0 pwl(0 0 100p {vdd})",
        "xdeser ck2g rx_clk div_clk vdd_deser 0 deser_count",
        f"xload_rx_clk rx_clk 0 cparasitic C={RX_CLK_LOAD_C:g}",
        f"xload_div_clk div_clk 0 cparasitic C={DIV_CLK_LOAD_C:g}",
        SOLVER_OPTIONS,
        f".tran 1p {stop:.5e} 0 {MAX_STEP:.3e}",
        spice.control(
            "set wr_singlescale",
            "set wr_vecnames",
            "run",
            f"wrdata {name}.txt v(ck2g) v(div_clk)"),
        ".end",
    ]
    return "\n".join(lines)


def nodeset_file(log, path):
    """.nodeset lines from the node voltages that an 'op' and 'print all' left in its log."""
    values = spice.PRINTED.findall(pathlib.Path(log).read_text(errors="replace"))
    lines = [f".nodeset v({node})={value}" for node, value in values
             if "#" not in node and not node.endswith("branch")]
    if not lines:
        raise BenchError(f"the operating point in {log} printed no node voltage")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")
    return path


# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------
def rising_edges(t, v, threshold):
    edges = measure.crossings(t, v, threshold)
    return edges[edges[:, 1] > 0, 0]


def falling_edges(t, v, threshold):
    edges = measure.crossings(t, v, threshold)
    return edges[edges[:, 1] < 0, 0]


def capture_words(wave, threshold, t_start, t_stop=np.inf):
    """rx_data in port order at each rising edge of rx_clk from t_start to t_stop."""
    for name in ["time", "v(rx_clk)"] + [f"v({net})" for net in DATA]:
        if name not in wave:
            raise ValueError(f"waveform has no {name}")
    t = wave["time"]
    edges = rising_edges(t, wave["v(rx_clk)"], threshold)
    edges = edges[(edges >= t_start) & (edges <= t_stop)]
    if edges.size == 0:
        raise ValueError("rx_clk has no rising edge in the compared window")
    columns = [measure.sample(t, wave[f"v({net})"], edges) > threshold for net in DATA]
    words = [[int(column[index]) for column in columns] for index in range(edges.size)]
    return edges, words


def compare_words(words, sent, lead_in_words=LEAD_IN_WORDS):
    """Compare rx_data words in port order with the sent stream.

    Word n, bit 8k + j is branch j, slot k, so the words laid end to end are
    the received stream. One latency serves every bit, and it is a whole
    number of slots because branch j carries only bits j modulo 8. A shift
    that is not a whole slot would rotate the branches, so it is never tried.
    """
    if isinstance(words, (str, bytes, dict)) or len(words) == 0:
        raise ValueError("words must be a non-empty list in capture order")
    rows = []
    for index, word in enumerate(words):
        row = np.asarray(word)
        if row.ndim != 1 or row.size != WORD_BITS:
            raise ValueError(f"word {index} holds {row.size} bits, not {WORD_BITS}")
        if not (np.issubdtype(row.dtype, np.integer) or row.dtype == bool) \
                or np.any((row != 0) & (row != 1)):
            raise ValueError(f"word {index} holds values other than 0 and 1")
        rows.append(row.astype(np.int8))
    sent = np.asarray(sent)
    if sent.ndim != 1 or not np.issubdtype(sent.dtype, np.integer) \
            or np.any((sent != 0) & (sent != 1)):
        raise ValueError("sent pattern must be a list of 0 and 1")
    if isinstance(lead_in_words, bool) or not isinstance(lead_in_words, int) or lead_in_words < 1:
        raise ValueError(f"lead-in must be a positive number of words, got {lead_in_words!r}")
    if len(rows) <= lead_in_words:
        raise ValueError(f"{len(rows)} words captured, no more than the {lead_in_words}-word lead-in")

    stream = np.concatenate(rows)
    lead = lead_in_words * WORD_BITS
    if sent.size < lead:
        raise ValueError(f"sent pattern of {sent.size} bits is shorter than the lead-in")

    # latency in whole slots
    shifts = range(0, sent.size - lead + 1, BRANCHES)
    mismatches = [int(np.count_nonzero(sent[shift:shift + lead] != stream[:lead])) for shift in shifts]
    best = int(np.argmin(mismatches))
    latency = best * BRANCHES

    # errors after the lead-in
    end = min(stream.size, sent.size - latency)
    compared = end - lead
    if compared <= 0:
        raise ValueError(f"no word after the lead-in has a sent counterpart (latency {latency})")
    errors = int(np.count_nonzero(stream[lead:end] != sent[lead + latency:end + latency]))
    return {"latency_bits": latency, "errors": errors, "compared": int(compared),
            "lead_in_errors": mismatches[best]}


def change_window(t, clock, outputs, threshold, t_start, t_stop):
    """Earliest and latest change of any output after the last falling clock edge.

    Every output crossing between t_start and t_stop is timed from the falling
    edge before it, so a change ahead of its edge shows up a whole period late.
    """
    falls = falling_edges(t, clock, threshold)
    falls = falls[falls <= t_stop]
    if falls.size == 0 or falls[-1] < t_start:
        raise ValueError("clock has no falling edge in the window")
    if isinstance(outputs, dict) or len(outputs) == 0:
        raise ValueError("outputs must be a non-empty list of waveforms")
    delays = []
    for output in outputs:
        times = measure.crossings(t, output, threshold)[:, 0]
        times = times[(times >= max(t_start, falls[0])) & (times <= t_stop)]
        before = np.searchsorted(falls, times, side="right") - 1
        delays.append(times - falls[before])
    delays = np.concatenate(delays)
    if delays.size == 0:
        raise ValueError("no output changes in the window")
    return float(delays.min()), float(delays.max())


def count_check(t, clock, divided, threshold, ratio, t_start, intervals):
    """1 when every period of the divided clock after t_start holds exactly
    ratio rising clock edges, over at least the given number of periods.
    A clock that stops in the converter counts as a failure, not an error."""
    clock_edges = rising_edges(t, clock, threshold)
    divided_edges = rising_edges(t, divided, threshold)
    divided_edges = divided_edges[divided_edges >= t_start]
    counts = [int(np.count_nonzero((clock_edges > first) & (clock_edges <= second)))
              for first, second in zip(divided_edges[:-1], divided_edges[1:])]
    ok = len(counts) >= intervals and all(count == ratio for count in counts)
    return int(ok), counts


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------
def timeline(compared_words=COMPARED_WORDS, lead_cycles=None):
    """Words at 2 GHz, then the count clock, as (first word, switch, first count edge, stop, edges).

    The words deck stops at the switch. The count deck takes lead_cycles at
    2 GHz in place of the words, because the count does not depend on them.
    """
    period = BRANCH_PERIOD
    words_needed = LEAD_IN_WORDS + compared_words
    first_word = START + FILL_PERIODS * period
    word_cycles = lead_cycles or FILL_PERIODS + words_needed * BRANCHES + 1
    count_cycles = COUNT_SETTLE + (COUNT_INTERVALS + 1) * COUNT_RATIO + COUNT_MARGIN
    switch = START + word_cycles * period
    settle = switch + COUNT_SETTLE * COUNT_PERIOD
    stop = switch + count_cycles * COUNT_PERIOD
    edges = clock_edges(START, [(period, word_cycles), (COUNT_PERIOD, count_cycles)])
    return first_word, switch, settle, stop, edges


def word_figures(wave, sent, first_word, switch, vdd, compared_words=COMPARED_WORDS):
    threshold = vdd / 2
    words_needed = LEAD_IN_WORDS + compared_words
    edges, words = capture_words(wave, threshold, first_word, switch)
    if len(words) < words_needed:
        raise BenchError(f"{len(words)} words captured after {first_word * 1e9:.2f} ns, "
                         f"{words_needed} are needed")
    result = compare_words(words, sent)

    # change window of the compared words, each launched one word before its capture
    t = wave["time"]
    earliest, latest = change_window(t, wave["v(rx_clk)"], [wave[f"v({net})"] for net in DATA],
                                     threshold, edges[0] - BRANCHES * BRANCH_PERIOD, edges[-1])

    # energy over whole words
    energy = measure.energy_pj_per_bit(t, {"vdd": wave["ideser"]}, {"vdd": vdd}, BIT_RATE, edges[0], edges[-1])
    return edges, words, {
        "bit_errors": result["errors"],
        "bits_compared": result["compared"],
        "latency_bits": result["latency_bits"],
        "lead_in_errors": result["lead_in_errors"],
        "energy_pj_per_bit": energy,
        "rx_data_change_min_ps": earliest * 1e12,
        "rx_data_change_max_ps": latest * 1e12,
    }


def bench_run(inputs, compared_words=COMPARED_WORDS):
    first_word, switch, _, _, edges = timeline(compared_words)
    slots = int(np.ceil((switch - START) / BRANCH_PERIOD)) + 1
    sent = spice.prbs7(BRANCHES * slots)
    levels = [sent[branch::BRANCHES] for branch in range(BRANCHES)]

    folder = inputs["folder"] / "run"
    word_edges = [edge for edge in edges if edge <= switch]
    title = "PRBS7 at 8 x 2 Gb/s"

    # The bias alone finds its operating point through gmin stepping at a
    # small cost, and seeds the whole deck, which would step every device.
    cpu = spice.run(seed_deck(inputs, title, levels, BRANCH_PERIOD, word_edges), folder, "seed")
    nodeset = nodeset_file(folder / "seed.log", folder / "seed.spice")
    cpu += spice.run(deck(inputs, title, levels, BRANCH_PERIOD, word_edges, switch, "deser", nodeset),
                     folder, "deser", outputs=["deser.txt"])
    wave = measure.read_wrdata(folder / "deser.txt")

    captures, words, figures = word_figures(wave, sent, first_word, switch, inputs["vdd"], compared_words)
    write_words(inputs["folder"] / "rx_words.txt", captures, words)

    # The count runs without the data flops, which hang on ckf and ckb and
    # not on the divider branch, so ck2g keeps its load in a deck of about
    # 100 CMOS transistors instead of 1600.
    _, _, settle, stop, count_edges = timeline(lead_cycles=COUNT_LEAD)
    subckt = folder / "deser_count.spice"
    subckt.write_text(count_subckt(inputs["deser"].read_text()))
    title = f"count at {1e-9 / COUNT_PERIOD:.3f} GHz after {COUNT_LEAD} cycles at 2 GHz"
    cpu += spice.run(count_deck(inputs, title, count_edges, stop, "count", subckt, nodeset), folder, "count",
                     outputs=["count.txt"])
    count_wave = measure.read_wrdata(folder / "count.txt")
    ok, counts = count_check(count_wave["time"], count_wave["v(ck2g)"], count_wave["v(div_clk)"],
                             inputs["vdd"] / 2, COUNT_RATIO, settle, COUNT_INTERVALS)
    print("div_clk periods in ck2g cycles: " + (" ".join(str(count) for count in counts) or "none"))

    analysis = sum(spice.analysis_seconds((folder / f"{name}.log").read_text(errors="replace"))
                   for name in ("seed", "deser", "count"))
    figures.update({"div_count_ok": ok, "count_clock_ghz": 1e-9 / COUNT_PERIOD,
                    "deser_cpu_s": cpu, "deser_analysis_s": analysis})
    return figures


def write_words(path, edges, words):
    lines = ["# rx_data words of the deser bench, one a line: rising edge of rx_clk in ns,",
             "# then rx_data[63:0] in hex, bit i being rx_data<i> (branch i mod 8, slot i div 8)"]
    for time, word in zip(edges, words):
        value = sum(bit << index for index, bit in enumerate(word))
        lines.append(f"{time * 1e9:10.4f} {value:016x}")
    path.write_text("\n".join(lines) + "\n")


def main():
    try:
        figures = bench_run(corner_inputs())
    except Exception as error:  # any failed run or measurement fails the bench
        print(f"Error: deser bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    if figures["deser_cpu_s"] > CPU_BUDGET_S:
        print(f"note: ngspice took {figures['deser_cpu_s']:.0f} CPU s against {CPU_BUDGET_S:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
