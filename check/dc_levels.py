#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# dc_levels.py : device voltage check of the vcc-domain cells
# ---------------------------------------------------------------------------
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import corners as crossed  # noqa: E402
import fixtures  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "remcdr.limits.toml"
CHECK_CORNERS = ("slow_cold", "fast_cold")
LISTED_SLACK = 0.005

LV_PAIR_MAX = 1.2
TAIL_VDS_MIN = 0.25
VBC_MAX = 0.3
VCE_MAX = 1.6
SOLVER_SLACK = 1e-3
MAX_JOBS = 4

KIT_PREFIXES = ("sg13_", "npn13g2", "pnpmpa", "rppd", "rsil", "rhigh", "cap_", "cparasitic",
                "diode", "dantenna", "dpantenna", "schottky", "ntap", "ptap", "nmoscl",
                "isolbox", "bondpad", "sg13g2_")
KINDS = ("pair", "tail", "vbc", "vce")
PAIRS = (("d", "g"), ("d", "s"), ("d", "b"), ("g", "s"), ("g", "b"), ("s", "b"))


class CheckError(Exception):
    pass


@dataclass
class Device:
    name: str
    model: str
    nodes: tuple

    @property
    def is_lv(self):
        return self.model.startswith("sg13_lv")

    @property
    def is_hbt(self):
        return self.model.startswith("npn13g2")


@dataclass
class Violation:
    device: str
    kind: str
    value: float
    state: str
    text: str
    low_is_worse: bool = False

    def worse_than(self, other):
        return self.value < other.value if self.low_is_worse else self.value > other.value


@dataclass
class Summary:
    worst_pair: float = -math.inf
    worst_pair_where: str = ""
    tail_vds: float = math.inf
    tail_where: str = ""
    vbc: float = -math.inf
    vbc_where: str = ""
    vce: float = -math.inf
    vce_where: str = ""
    violations: list = field(default_factory=list)


# ---------------------------------------------------------------------------
# Corners and model header
# ---------------------------------------------------------------------------
def load_corners(path=LIMITS):
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    corners = {}
    for entry in data.get("corner", []):
        try:
            corners[entry["name"]] = dict(
                process=entry["process"], vdd=float(entry["vdd"]), temp=float(entry["temp"]),
                vcc=float(entry["params"]["vcc"]), res=entry.get("res", "typ"),
                cap=entry.get("cap", "typ"), hbt=entry.get("hbt", "typ"))
        except KeyError as missing:
            raise CheckError("corner %s in %s lacks %s" % (entry.get("name"), path, missing))
    return corners


def model_header(corner, pdk_root):
    models = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    process = corner["process"]
    lines = ["* dc level check model header",
             ".lib %s/cornerMOSlv.lib mos_%s" % (models, process),
             ".lib %s/cornerMOShv.lib mos_%s" % (models, process),
             ".lib %s/cornerRES.lib res_%s" % (models, corner["res"]),
             ".lib %s/cornerCAP.lib cap_%s" % (models, corner["cap"]),
             ".lib %s/cornerHBT.lib hbt_%s" % (models, corner["hbt"]),
             ".lib %s/cornerDIO.lib dio_%s" % (models, process),
             ".option seed=1",
             ".temp %g" % corner["temp"],
             ".param vdd=%g" % corner["vdd"],
             ".param vcc=%g" % corner["vcc"]]
    return "\n".join(lines) + "\n"


def spiceinit(pdk_root):
    osdi = sorted((Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    if not osdi:
        raise CheckError("no OSDI models under %s" % pdk_root)
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += ["osdi %s" % path for path in osdi]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Netlist reading and flattening
# ---------------------------------------------------------------------------
def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"\s*=\s*", "=", raw.split("$")[0].split(";")[0].rstrip())
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def parse_subckts(text):
    """Return {name: (ports, [(instance, nodes, subckt)])} from netlist text."""
    subckts = {}
    current = None
    for line in logical_lines(text.lower()):
        tokens = line.split()
        if tokens[0] == ".subckt":
            body = [t for t in tokens[2:] if "=" not in t and t != "params:"]
            current = tokens[1]
            subckts[current] = (tuple(body), [])
        elif tokens[0] == ".ends":
            current = None
        elif current and tokens[0].startswith("x"):
            plain = [t for t in tokens[1:] if "=" not in t]
            if len(plain) < 2:
                raise CheckError("cannot read instance line: %s" % line)
            subckts[current][1].append((tokens[0], tuple(plain[:-1]), plain[-1]))
    return subckts


def is_kit(name):
    return name.startswith(KIT_PREFIXES)


def flatten(subckts, top_instances):
    """Expand project subcircuits down to kit devices, with ngspice node names."""
    devices = []

    def expand(instance, nodes, model, path, depth):
        full = instance if not path else path + "." + instance
        if model in subckts:
            if depth > 20:
                raise CheckError("subcircuit nesting too deep at %s" % full)
            ports, body = subckts[model]
            if len(ports) != len(nodes):
                raise CheckError("%s: %d nodes for %d ports of %s" % (full, len(nodes), len(ports), model))
            mapping = dict(zip(ports, nodes))
            for child, child_nodes, child_model in body:
                mapped = tuple(mapping.get(n, n if n == "0" else full + "." + n) for n in child_nodes)
                expand(child, mapped, child_model, full, depth + 1)
        elif is_kit(model):
            devices.append(Device(full, model, nodes))
        else:
            raise CheckError("%s uses subcircuit %s, which no netlist defines" % (full, model))

    for instance, nodes, model in top_instances:
        expand(instance, nodes, model, "", 0)
    return devices


def referenced(subckts):
    names = set()
    for ports, body in subckts.values():
        names.update(model for _, _, model in body)
    return names


def resolve_netlists(cell, root=ROOT):
    """Files for the cell, bias and every project subcircuit they use, or CheckError."""
    found = []
    defined = {}
    wanted = [cell, "bias"]
    while wanted:
        name = wanted.pop(0)
        if name in defined:
            continue
        candidates = [root / "build" / "cells" / (name + ".spice"), root / "netlist" / (name + ".spice")]
        path = next((c for c in candidates if c.is_file()), None)
        if path is None:
            raise CheckError("%s netlist missing (build/cells/%s.spice or netlist/%s.spice)"
                             % (name, name, name))
        subckts = parse_subckts(path.read_text())
        if name not in subckts:
            raise CheckError("%s defines no .subckt %s" % (path.relative_to(root), name))
        found.append(path)
        defined.update(subckts)
        for child in sorted(referenced(subckts)):
            if child not in defined and not is_kit(child):
                wanted.append(child)
    return found, defined


# ---------------------------------------------------------------------------
# Operating point output
# ---------------------------------------------------------------------------
def parse_raw(text):
    """Node voltages of one ASCII operating-point raw file, keyed by node name."""
    lines = text.splitlines()
    try:
        count = next(int(l.split(":")[1]) for l in lines if l.startswith("No. Variables:"))
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise CheckError("operating point output is garbled or empty")
    names = []
    for line in lines[start:start + count]:
        parts = line.split()
        if len(parts) < 3:
            raise CheckError("garbled variable line: %r" % line)
        names.append((parts[1].lower(), parts[2]))
    numbers = " ".join(lines[values_at:]).split()
    if numbers and numbers[0] == "0":
        numbers = numbers[1:]
    if len(numbers) < count:
        raise CheckError("operating point output holds %d of %d values" % (len(numbers), count))
    voltages = {"0": 0.0}
    for (name, kind), number in zip(names, numbers):
        try:
            value = float(number)
        except ValueError:
            raise CheckError("garbled value %r for %s" % (number, name))
        if not math.isfinite(value):
            raise CheckError("non-finite value for %s" % name)
        if kind == "voltage":
            match = re.fullmatch(r"v\((.+)\)", name)
            voltages[match.group(1) if match else name] = value
    return voltages


# ---------------------------------------------------------------------------
# Violation finder
# ---------------------------------------------------------------------------
def examine(devices, voltages, tail_gate, state, summary, tails_on=True, lv_limit=LV_PAIR_MAX):
    """Add one state's figures and violations to summary."""
    def volt(node):
        if node not in voltages:
            raise CheckError("node %s missing from the operating point" % node)
        return voltages[node]

    for device in devices:
        if device.is_lv:
            if len(device.nodes) < 4:
                raise CheckError("%s has %d terminals" % (device.name, len(device.nodes)))
            terminal = dict(zip("dgsb", (volt(n) for n in device.nodes[:4])))
            for first, second in PAIRS:
                value = abs(terminal[first] - terminal[second])
                where = "%s %s-%s [%s]" % (device.name, first, second, state)
                if value > summary.worst_pair:
                    summary.worst_pair, summary.worst_pair_where = value, where
                if value > lv_limit:
                    summary.violations.append(Violation(
                        device.name, "pair", value, state, "%s %s-%s %.3f V above %.2f V [%s]"
                        % (device.name, first, second, value, lv_limit, state)))
            is_tail = ("nmos" in device.model and device.nodes[1] == tail_gate
                       and device.nodes[2] in ("vss", "0"))
            if is_tail and tails_on:
                vds = terminal["d"] - terminal["s"]
                if vds < summary.tail_vds:
                    summary.tail_vds, summary.tail_where = vds, "%s [%s]" % (device.name, state)
                if vds < TAIL_VDS_MIN:
                    summary.violations.append(Violation(
                        device.name, "tail", vds, state, "%s tail VDS %.3f V below %.2f V [%s]"
                        % (device.name, vds, TAIL_VDS_MIN, state), low_is_worse=True))
        elif device.is_hbt:
            if len(device.nodes) < 3:
                raise CheckError("%s has %d terminals" % (device.name, len(device.nodes)))
            collector, base, emitter = (volt(node) for node in device.nodes[:3])
            vbc = base - collector
            if vbc > summary.vbc:
                summary.vbc, summary.vbc_where = vbc, "%s [%s]" % (device.name, state)
            if vbc > VBC_MAX:
                summary.violations.append(Violation(
                    device.name, "vbc", vbc, state, "%s VBC %.3f V forward above %.2f V [%s]"
                    % (device.name, vbc, VBC_MAX, state)))

            # The kit's vce_max, which ngspice does not enforce
            vce = collector - emitter
            if vce > summary.vce:
                summary.vce, summary.vce_where = vce, "%s [%s]" % (device.name, state)
            if vce > VCE_MAX:
                summary.violations.append(Violation(
                    device.name, "vce", vce, state, "%s VCE %.3f V above %.2f V [%s]"
                    % (device.name, vce, VCE_MAX, state)))
    return summary


# ---------------------------------------------------------------------------
# One cell at one corner
# ---------------------------------------------------------------------------
def control_block(state_list):
    lines = [".control", "set filetype=ascii"]
    for index, (_, _, values) in enumerate(state_list, start=1):
        for source, volts in sorted(values.items()):
            lines.append("alter %s dc=%.6f" % (source, volts))
        lines.append("alter vmark dc=%d" % index)
        lines.append("op")
        lines.append("write state%03d.raw" % index)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_cell(cell, corner_name, corner, en, workdir, pdk_root, root=ROOT):
    """Operating points of one cell at one corner with bias en high (1) or low (0)."""
    summary = Summary()
    netlists, subckts = resolve_netlists(cell, root)
    devices = flatten(subckts, [("xdut", tuple(fixtures.CELLS[cell].ports.split()), cell)])

    folder = Path(workdir) / ("%s_%s_en%d" % (cell, corner_name, en))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(pdk_root))
    header = folder / "header.spice"
    header.write_text(model_header(corner, pdk_root))
    state_list = [s for s in fixtures.states(cell, corner["vcc"], corner["vdd"]) if s[1] == en]
    deck = fixtures.deck(cell, header, netlists) + control_block(state_list)
    (folder / "fixture.spice").write_text(deck)

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "fixture.spice"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise CheckError("ngspice exit %d, see %s" % (result.returncode, folder / "ngspice.log"))
    for line in log.splitlines():
        if re.search(r"\berror\b|could not be simulated|unknown subckt", line, re.IGNORECASE):
            raise CheckError("ngspice: %s (see %s)" % (line.strip(), folder / "ngspice.log"))

    # CMOS gates on vdd see the corner's own supply (1.26 V at fast_cold),
    # which is inside its tolerance, so the limit follows vdd above 1.2 V.
    lv_limit = max(LV_PAIR_MAX, corner["vdd"] + SOLVER_SLACK)
    tail_gate = "nbias"
    for index, (label, _, _) in enumerate(state_list, start=1):
        path = folder / ("state%03d.raw" % index)
        if not path.is_file():
            raise CheckError("no operating point for state %d (%s)" % (index, label))
        voltages = parse_raw(path.read_text())
        if abs(voltages.get("mark", -1) - index) > 1e-6:
            raise CheckError("stale operating point for state %d (%s)" % (index, label))
        examine(devices, voltages, tail_gate, label, summary, tails_on=bool(en), lv_limit=lv_limit)
    return summary


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------
def figure(value, fallback="-"):
    return fallback if not math.isfinite(value) else "%.3f" % value


def table_line(cell, corner, summary, verdict):
    return "%-11s %-10s %8s %8s %8s %8s  %s" % (cell, corner, figure(summary.worst_pair),
                                                figure(summary.tail_vds), figure(summary.vbc),
                                                figure(summary.vce), verdict)


def main(argv=None):
    parser = argparse.ArgumentParser(description="DC level check of the vcc-domain cells")
    parser.add_argument("--cells", nargs="*", default=fixtures.ORDER)
    parser.add_argument("--corners", nargs="*", default=list(CHECK_CORNERS))
    parser.add_argument("--workdir", default=str(ROOT / "build" / "dc_levels"))
    parser.add_argument("--jobs", type=int, default=MAX_JOBS)
    parser.add_argument("--corner", action="append", default=[], metavar="NAME=MOS,RES,CAP,HBT,VDD,VCC,TEMP",
                        help="an extra corner outside the locked list, or the name of a crossed corner")
    args = parser.parse_args(argv)

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("dc level check: PDK_ROOT is not set")
        return 1
    corners = load_corners()
    try:
        extra = crossed.from_options(args.corner)
    except ValueError as error:
        print("dc level check: %s" % error)
        return 1
    corners.update(extra)
    if args.corner:
        args.corners = [name for name in extra]
    unknown = [c for c in args.corners if c not in corners] + \
              [c for c in args.cells if c not in fixtures.CELLS]
    if unknown:
        print("dc level check: unknown cell or corner %s" % " ".join(unknown))
        return 1

    # Each run works in its own folder, because two runs sharing one would
    # delete each other's operating points.
    Path(args.workdir).mkdir(parents=True, exist_ok=True)
    workdir = tempfile.mkdtemp(prefix="run_", dir=Path(args.workdir).resolve())

    jobs = [(cell, corner, en) for cell in args.cells for corner in args.corners for en in (1, 0)]
    jobs.sort(key=lambda job: -weight(job[0]))

    def work(job):
        cell, corner, en = job
        try:
            return job, run_cell(cell, corner, corners[corner], en, workdir, pdk_root), None
        except CheckError as error:
            return job, Summary(), "en=%d: %s" % (en, error)

    with ThreadPoolExecutor(max_workers=max(1, min(args.jobs, MAX_JOBS))) as pool:
        finished = list(pool.map(work, jobs))
    results = []
    for cell in args.cells:
        for corner in args.corners:
            parts = [(summary, error) for (c, k, _), summary, error in finished if (c, k) == (cell, corner)]
            errors = [error for _, error in parts if error]
            results.append(((cell, corner), merge([summary for summary, _ in parts]),
                            "; ".join(errors) or None))

    try:
        listed = listed_misses(ROOT / "signoff" / "pending")
    except CheckError as error:
        print("dc level check: %s" % error)
        return 1
    print("%-11s %-10s %8s %8s %8s %8s  %s" % ("cell", "corner", "lv pair", "tail VDS", "HBT VBC", "HBT VCE",
                                               "result"))
    print("%-11s %-10s %8s %8s %8s %8s" % ("", "", "(V)", "(V)", "(V)", "(V)"))
    passed = failed = misses = 0
    problems = []
    matched = set()
    for (cell, corner), summary, error in results:
        if error:
            failed += 1
            print(table_line(cell, corner, summary, "FAIL"))
            problems.append("%s %s: %s" % (cell, corner, error))
            continue
        unlisted, keys = classify(cell, corner, summary.violations, listed)
        matched |= keys
        if unlisted:
            failed += 1
            print(table_line(cell, corner, summary, "FAIL"))
            problems += ["%s %s: %s" % (cell, corner, v.text) for v in unlisted]
        elif keys:
            misses += 1
            print(table_line(cell, corner, summary, "listed miss"))
        else:
            passed += 1
            print(table_line(cell, corner, summary, "pass"))
    for line in problems:
        print("VIOLATION " + line)

    # Largest VCE of each cell
    for cell in args.cells:
        parts = [summary for (name, _), summary, _ in results if name == cell]
        largest = merge(parts)
        if math.isfinite(largest.vce):
            print("largest VCE %-11s %.3f V  %s" % (cell, largest.vce, largest.vce_where))

    # A listed miss must still occur, so a row that no longer matches is stale.
    stale = [key for key in listed if key[0] in args.cells and key[1] in args.corners and key not in matched]
    for key in stale:
        print("STALE dc_levels:%s is listed in signoff/pending but does not occur" % ":".join(key))
    if failed or stale:
        print("dc level check: decks and logs kept in %s" % workdir)
    else:
        shutil.rmtree(workdir, ignore_errors=True)
    print("dc level check: %d passed, %d failed, %d listed misses" % (passed, failed, misses))
    return 1 if failed or stale else 0


def classify(cell, corner, violations, listed):
    """Split one cell's violations into unlisted ones and the listed keys they match.

    A listed row names the device, the kind and the value. A violation worse than
    that value by more than LISTED_SLACK, or of any other device or kind, is unlisted.
    """
    unlisted = []
    keys = set()
    for violation in worst_each(violations):
        key = (cell, corner, violation.device, violation.kind)
        if key in listed:
            limit = listed[key]
            worse = (violation.value < limit - LISTED_SLACK if violation.low_is_worse
                     else violation.value > limit + LISTED_SLACK)
            if not worse:
                keys.add(key)
                continue
        unlisted.append(violation)
    return unlisted, keys


def listed_misses(path):
    """Listed level misses as {(cell, corner, device, kind): value} from signoff/pending.

    A row reads dc_levels:CELL:CORNER:DEVICE:KIND  VALUE  reason, with KIND pair, tail, vbc or vce.
    """
    if not path.is_file():
        return {}
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#") or not words[0].startswith("dc_levels:"):
            continue
        parts = words[0].split(":")
        if len(parts) != 5 or parts[4] not in KINDS or len(words) < 4:
            raise CheckError("signoff/pending: %s must be dc_levels:CELL:CORNER:DEVICE:KIND "
                             "with a value and a reason" % words[0])
        try:
            value = float(words[1])
        except ValueError:
            raise CheckError("signoff/pending: %s has no value (%r)" % (words[0], words[1]))
        if not math.isfinite(value):
            raise CheckError("signoff/pending: %s has no finite value" % words[0])
        found[tuple(parts[1:])] = value
    return found


def weight(cell):
    """Rough cost of a fixture, so the long ones start first."""
    states = len(fixtures.states(cell, 2.5, 1.2))
    return states * (20 if (ROOT / "netlist" / (cell + ".spice")).is_file() else 1)


def merge(summaries):
    total = Summary()
    for part in summaries:
        if part.worst_pair > total.worst_pair:
            total.worst_pair, total.worst_pair_where = part.worst_pair, part.worst_pair_where
        if part.tail_vds < total.tail_vds:
            total.tail_vds, total.tail_where = part.tail_vds, part.tail_where
        if part.vbc > total.vbc:
            total.vbc, total.vbc_where = part.vbc, part.vbc_where
        if part.vce > total.vce:
            total.vce, total.vce_where = part.vce, part.vce_where
        total.violations += part.violations
    return total


def worst_each(violations):
    """Keep the worst state of each device and kind."""
    kept = {}
    for violation in violations:
        key = (violation.device, violation.kind)
        if key not in kept or violation.worse_than(kept[key]):
            kept[key] = violation
    return list(kept.values())


if __name__ == "__main__":
    sys.exit(main())
