#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# power.py : supply current and power of each block
# ---------------------------------------------------------------------------
import argparse
import math
import os
import re
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "check"))
sys.path.insert(0, str(ROOT / "bench"))

import dc_levels  # noqa: E402
import deser  # noqa: E402
import fixtures  # noqa: E402
import lane  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402
import thermal  # noqa: E402
import vco  # noqa: E402

CORNERS = ("typical", "slow_hot", "slow_cold", "fast_cold")
WORKDIR = ROOT / "build" / "power"
BIT_RATE = spice.BIT_RATE

LEVELS = ("lane", "rx_frontend")
SUPPLIES = ("vcc", "vdd")
BOOST_CODE = 4
BAND_CODE = 0
LEAKAGE_FLOOR = 1e-6           # A, the most a supply may read below zero

# converter and deserialiser transient, in 2 GHz cycles
SETTLE_CYCLES = 8              # one word after the supply ramp
MEASURED_CYCLES = 16           # two words, one period of div_clk

# Blocks of the lane bench, whose energy covers both lane supplies
LANE_CELLS = ("rx_pad", "rx_term", "ctle", "lim_buf", "bias", "clk_buf", "pd_core", "q_buf", "vtoi",
              "demux_1to8", "cml2cmos")
ORDER = LANE_CELLS + ("vco_core", "deser_1to8")


class PowerError(Exception):
    pass


@dataclass
class Block:
    cell: str
    count: int
    currents: dict = field(default_factory=dict)    # A drawn, by supply
    method: str = "op"


# ---------------------------------------------------------------------------
# Level netlists with a supply for each block
# ---------------------------------------------------------------------------
def read_subckts(text):
    """{name: (ports, instance lines)} of every subcircuit in a netlist."""
    subckts, current = {}, None
    for line in thermal.logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            subckts[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            if keyword[0] != "x":
                raise PowerError(f"level {current} holds a line that is not an instance: {line!r}")
            subckts[current][1].append(line)
    return subckts


def split_instance(line):
    """Name, nodes, cell and parameters of an instance line."""
    words = line.split()
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) < 2:
        raise PowerError(f"cannot read instance line {line!r}")
    return words[0].lower(), [node.lower() for node in plain[:-1]], plain[-1].lower(), \
        [word for word in words[1:] if "=" in word]


def flatten(subckts, name, nodes, prefix=""):
    """Instance lines of a level with its ports on nodes and every level below it expanded.

    Inner nets and instances of an expanded level take its instance name as a prefix.
    """
    if name not in subckts:
        raise PowerError(f"no .subckt {name} in the level netlists")
    ports, body = subckts[name]
    if len(ports) != len(nodes):
        raise PowerError(f"{len(nodes)} nodes for the {len(ports)} ports of {name}")
    mapping = dict(zip(ports, nodes))
    lines = []
    for line in body:
        instance, pins, cell, parameters = split_instance(line)
        mapped = [mapping.get(pin, pin if pin == "0" else prefix + pin) for pin in pins]
        if cell in LEVELS:
            lines += flatten(subckts, cell, mapped, prefix + instance + "_")
        else:
            lines.append(" ".join([prefix + instance, *mapped, cell, *parameters]))
    return lines


def own_supplies(lines):
    """Instance lines with vcc and vdd of each cell on nets of that cell; returns lines and instance counts."""
    out, counts = [], Counter()
    for line in lines:
        instance, pins, cell, parameters = split_instance(line)
        if any(pin in SUPPLIES for pin in pins):
            counts[cell] += 1
            pins = [f"{pin}_{cell}" if pin in SUPPLIES else pin for pin in pins]
        out.append(" ".join([instance, *pins, cell, *parameters]))
    return out, counts


def supply_nets(lines):
    """(supply, cell) of every per-cell supply net used in lines, in first-use order."""
    found = []
    for line in lines:
        _, pins, cell, _ = split_instance(line)
        for pin in pins:
            for supply in SUPPLIES:
                if pin == f"{supply}_{cell}" and (supply, cell) not in found:
                    found.append((supply, cell))
    return found


def probe(supply, cell):
    return f"i_{supply}_{cell}"


# ---------------------------------------------------------------------------
# Operating-point deck
# ---------------------------------------------------------------------------
def hold_level(inputs, folder):
    """ctrl with both pump inputs high, where the band search holds the VCO."""
    # vco_core is left out, because that deck found no operating point at
    # fast_cold, and its tuning gate draws no DC current.
    folder = Path(folder).resolve()
    deck = vco.range_deck(inputs["header"], inputs["cells"], inputs["vcc"], inputs["vdd"], True, True, vco=False)
    try:
        deck, _ = vco.seeded(deck, inputs["cells"], folder / "hold_seed")
        spice.run(deck, folder, "hold")
        path = folder / "hold.log"
        return vco.read_values(path.read_text(errors="replace"), ["level"], path)["level"]
    except vco.BenchError as error:
        raise PowerError(str(error)) from None


def op_deck(inputs, ctrl, boost=BOOST_CODE, band=BAND_CODE):
    """The lane's blocks and vco_core on their own supplies, without a control block."""
    levels = inputs["levels"]
    subckts = {}
    for name in LEVELS:
        subckts.update(read_subckts((levels / f"{name}.spice").read_text()))
    ports, _ = subckts["lane"]
    lines = flatten(subckts, "lane", ports)
    lines.append("xvco vco_ctrl band0 band1 band2 ckin_p ckin_n nbias qbias vcc vdd vss vco_core")
    lines, counts = own_supplies(lines)
    nets = supply_nets(lines)
    if any(f" {supply} " in f" {line} " for line in lines for supply in SUPPLIES):
        raise PowerError("an instance is still on the shared supply")

    vdd = inputs["vdd"]
    deck = fixtures.head("* remcdr power, lane blocks and vco_core at their operating point",
                         f'"{inputs["header"]}"', [f'"{inputs["cells"]}"', f'"{levels / "demux_1to8.spice"}"'])
    deck += [f"v{supply}_{cell} {supply}_{cell} 0 {{{supply}}}" for supply, cell in nets]
    deck += [f"ven en 0 {vdd}",
             f"vpden pd_en 0 {vdd}",
             "vacqup acq_up 0 0",
             "vacqdn acq_dn 0 0",
             *(f"vboost{bit} boost{bit} 0 {vdd if boost >> bit & 1 else 0}" for bit in range(3)),
             vco.band_lines(band, vdd),
             "",
             "* The loop is open at DC, so the tuning gate is held at the band",
             "* search's hold level and the lane's ctrl stays on vtoi and the filter.",
             f"vvco_ctrl vco_ctrl 0 {ctrl:.4f}",
             "",
             *lines,
             vco.BIAS_NODESET]
    return "\n".join(deck) + "\n", nets, counts


def op_control(nets):
    lets = [f"let {probe(supply, cell)} = -i(v{supply}_{cell})" for supply, cell in nets]
    return spice.control("op", *lets, "print " + " ".join(probe(supply, cell) for supply, cell in nets))


PRINTED = re.compile(r"(?m)^\s*(i_(?:vcc|vdd)_\w+)\s*=\s*(\S+)\s*$")


def read_currents(text, nets):
    """Supply currents in A, by (supply, cell), from a printed operating point."""
    printed = {}
    for name, value in PRINTED.findall(text):
        if name in printed:
            raise PowerError(f"{name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise PowerError(f"{name} reads {value!r}") from None
        if not math.isfinite(number):
            raise PowerError(f"{name} is {value}")
        printed[name] = number
    currents = {}
    for supply, cell in nets:
        name = probe(supply, cell)
        if name not in printed:
            raise PowerError(f"no {name} in the operating point")
        if printed[name] < -LEAKAGE_FLOOR:
            raise PowerError(f"{cell} returns {-printed[name] * 1e3:.3f} mA into {supply}")
        currents[(supply, cell)] = max(printed[name], 0.0) + 0.0
    return currents


def operating_point(inputs, folder, ctrl, heating=True):
    """Supply currents of the op deck, with HBT rises at their electrothermal fixed point."""
    circuit, nets, counts = op_deck(inputs, ctrl)
    text = circuit + op_control(nets) + "\n.end\n"
    if heating:
        try:
            rises = thermal.rises(circuit + ".end\n", folder / "thermal", name="power")
            text = thermal.apply(text, folder, rises)
        except thermal.ThermalError as error:
            raise PowerError(f"no electrothermal fixed point: {error}") from None
    spice.run(text, folder, "power")
    currents = read_currents((folder / "power.log").read_text(errors="replace"), nets)
    return currents, counts


# ---------------------------------------------------------------------------
# Converter and deserialiser transient
# ---------------------------------------------------------------------------
def transient_deck(inputs, name="cmos"):
    """The deser bench's deck for a few words, with the converters on supplies of their own."""
    period = deser.BRANCH_PERIOD
    cycles = SETTLE_CYCLES + MEASURED_CYCLES + 1
    edges = deser.clock_edges(deser.START, [(period, cycles)])
    bits = spice.prbs7(deser.BRANCHES * (cycles + 1))
    levels = [bits[branch::deser.BRANCHES] for branch in range(deser.BRANCHES)]
    stop = deser.START + cycles * period
    text = deser.deck(inputs, "supply currents", levels, period, edges, stop, name)

    text, moved = re.subn(r"(?m)^(xconv\S+ \S+ \S+ \S+ qbias) vcc vdd 0 cml2cmos$",
                          r"\1 vcc_conv vdd_conv 0 cml2cmos", text)
    text, added = re.subn(r"(?m)^(xbias .*)$", "\\1\nvvcc_conv vcc_conv 0 {vcc}\nvvdd_conv vdd_conv 0 {vdd}",
                          text, count=1)
    text, probed = re.subn(r"(?m)^let ideser = -i\(vvdds\)$",
                           "let ideser = -i(vvdds)\nlet iconv_vcc = -i(vvcc_conv)\nlet iconv_vdd = -i(vvdd_conv)",
                           text)
    text, written = re.subn(rf"(?m)^wrdata {name}\.txt ideser ", f"wrdata {name}.txt ideser iconv_vcc iconv_vdd ",
                            text)
    if (moved, added, probed, written) != (deser.BRANCHES + 1, 1, 1, 1):
        raise PowerError("the deser bench's deck has changed shape, so the converters keep the shared supply")
    window = (deser.START + SETTLE_CYCLES * period, deser.START + (SETTLE_CYCLES + MEASURED_CYCLES) * period)
    return text, window


def mean_current(t, current, start, stop):
    """Mean of a current over start to stop, by trapezoids."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.ndim != 1 or t.shape != current.shape or t.size < 2:
        raise PowerError("a current needs one value at each of two or more time points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(current))) or np.any(np.diff(t) <= 0):
        raise PowerError("the current waveform is not finite or its time does not increase")
    if not (t[0] <= start < stop <= t[-1]):
        raise PowerError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (t > start) & (t < stop)
    points = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(points, t, current)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)) / (stop - start))


def transient(inputs, folder):
    """Mean VDD currents of the nine converters and of deser_1to8, and the converters' VCC current."""
    deck_inputs = dict(inputs, deser=inputs["levels"] / "deser_1to8.spice")
    text, (start, stop) = transient_deck(deck_inputs)
    spice.run(text, folder, "cmos", outputs=["cmos.txt"])
    try:
        wave = measure.read_wrdata(folder / "cmos.txt", ["ideser", "iconv_vcc", "iconv_vdd"])
    except ValueError as error:
        raise PowerError(str(error)) from None
    means = {name: mean_current(wave["time"], wave[name], start, stop)
             for name in ("ideser", "iconv_vcc", "iconv_vdd")}
    for name, value in means.items():
        if value < -LEAKAGE_FLOOR:
            raise PowerError(f"{name} averages {value * 1e3:.3f} mA, returned into its supply")
    return means


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------
def blocks_of(currents, counts, cmos):
    """Rows in ORDER: op currents, with the converters' VDD and deser_1to8 from the transient."""
    rows = {}
    for (supply, cell), value in currents.items():
        if not counts.get(cell):
            raise PowerError(f"no instance count for {cell}")
        rows.setdefault(cell, Block(cell, counts[cell])).currents[supply] = value
    if "cml2cmos" not in rows:
        raise PowerError("the operating point holds no cml2cmos")
    rows["cml2cmos"].currents["vdd"] = cmos["iconv_vdd"]
    rows["cml2cmos"].method = "op, VDD transient"
    rows["deser_1to8"] = Block("deser_1to8", 1, {"vdd": cmos["ideser"]}, "transient")
    missing = [cell for cell in ORDER if cell not in rows]
    if missing:
        raise PowerError(f"no supply current for {', '.join(missing)}")
    extra = [cell for cell in rows if cell not in ORDER]
    return [rows[cell] for cell in ORDER] + [rows[cell] for cell in extra]


def power_w(block, volts):
    return sum(current * volts[supply] for supply, current in block.currents.items())


def totals(blocks, volts, bit_rate=BIT_RATE):
    """Total power in W and energy in pJ/bit, of every block and of the lane bench's blocks."""
    for supply in {supply for block in blocks for supply in block.currents}:
        if not (supply in volts and math.isfinite(volts[supply]) and volts[supply] > 0):
            raise PowerError(f"no supply voltage for {supply}")
    total = sum(power_w(block, volts) for block in blocks)
    lane_part = sum(power_w(block, volts) for block in blocks if block.cell in LANE_CELLS)
    by_cell = {block.cell: power_w(block, volts) for block in blocks}
    return {"total_mw": total * 1e3,
            "total_pj_per_bit": total / bit_rate * 1e12,
            "lane_pj_per_bit": lane_part / bit_rate * 1e12,
            "vco_pj_per_bit": by_cell.get("vco_core", math.nan) / bit_rate * 1e12,
            "deser_pj_per_bit": by_cell.get("deser_1to8", math.nan) / bit_rate * 1e12}


def table(blocks, volts):
    lines = [f"{'block':<12} {'count':>5} {'VCC mA':>8} {'VDD mA':>8} {'mW':>8}  method"]
    for block in blocks:
        cells = [f"{block.currents[supply] * 1e3:8.3f}" if supply in block.currents else f"{'-':>8}"
                 for supply in SUPPLIES]
        lines.append(f"{block.cell:<12} {block.count:>5} {cells[0]} {cells[1]} "
                     f"{power_w(block, volts) * 1e3:8.2f}  {block.method}")
    figures = totals(blocks, volts)
    vcc_ma = sum(block.currents.get("vcc", 0.0) for block in blocks) * 1e3
    vdd_ma = sum(block.currents.get("vdd", 0.0) for block in blocks) * 1e3
    lines.append(f"{'total':<12} {'':>5} {vcc_ma:8.3f} {vdd_ma:8.3f} {figures['total_mw']:8.2f}")
    return "\n".join(lines), figures


# ---------------------------------------------------------------------------
# One corner
# ---------------------------------------------------------------------------
def core_netlist(cells_text):
    """'extracted core' where pd_core holds kit devices only, 'schematic' where it places leaves."""
    subckts = dc_levels.parse_subckts(cells_text)
    if "pd_core" not in subckts:
        raise PowerError("the cells netlist defines no pd_core")
    models = {model for _, _, model in subckts["pd_core"][1]}
    return "extracted core" if models and all(dc_levels.is_kit(model) for model in models) else "schematic"


def run_corner(name, folder, cells=None, heating=True):
    folder = Path(folder)
    try:
        inputs = lane.local_inputs(name, folder)
    except (lane.BenchError, KeyError) as error:
        raise PowerError(f"set-up failed: {error}") from None
    if cells is not None:
        if not Path(cells).is_file():
            raise PowerError(f"{cells} is missing")
        inputs["cells"] = Path(cells).resolve()
    before = spice.cpu_total()
    ctrl = hold_level(inputs, folder)
    currents, counts = operating_point(inputs, folder, ctrl, heating)
    cmos = transient(inputs, folder)
    volts = {"vcc": inputs["vcc"], "vdd": inputs["vdd"]}
    text, figures = table(blocks_of(currents, counts, cmos), volts)
    figures["cml2cmos_vcc_transient_ma"] = cmos["iconv_vcc"] * 1e3
    return dict(text=text, figures=figures, ctrl=ctrl, volts=volts, cpu=spice.cpu_total() - before,
                core=core_netlist(Path(inputs["cells"]).read_text(errors="replace")))


def main(argv=None):
    parser = argparse.ArgumentParser(description="supply current and power of each block")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--workdir", default=str(WORKDIR))
    parser.add_argument("--cells", help="cells netlist to use in place of the built schematics, "
                                        "for example a sign-off run's netlist with the extracted core")
    parser.add_argument("--no-heating", action="store_true", help="HBTs at the corner temperature")
    args = parser.parse_args(argv)

    if not os.environ.get("PDK_ROOT"):
        print("power: PDK_ROOT is not set")
        return 1
    try:
        known = dc_levels.load_corners()
    except (dc_levels.CheckError, OSError) as error:
        print(f"power: {error}")
        return 1
    unknown = [name for name in args.corners if name not in known]
    if unknown:
        print(f"power: unknown corner {' '.join(unknown)}")
        return 1

    failed = 0
    for name in args.corners:
        folder = Path(args.workdir).resolve() / name
        try:
            result = run_corner(name, folder, args.cells, not args.no_heating)
        except (PowerError, spice.SpiceError, lane.BenchError, OSError) as error:
            failed += 1
            print(f"FAIL {name}: {error}")
            continue
        volts = result["volts"]
        print(f"\npower at {name}: vcc {volts['vcc']:.3f} V, vdd {volts['vdd']:.3f} V, pd_core {result['core']}, "
              f"vco_core ctrl {result['ctrl']:.3f} V, band {BAND_CODE}, boost {BOOST_CODE}, "
              f"HBT self-heating {'off' if args.no_heating else 'at its fixed point'}")
        print(result["text"])
        for figure, value in result["figures"].items():
            print(f"{name}.{figure} = {value:.4f}")
        print(f"{name}.cpu_s = {result['cpu']:.1f}")
    print(f"power: {len(args.corners)} corners, {failed} failed, runs in {Path(args.workdir).resolve()}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
